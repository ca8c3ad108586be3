*-------------------------------------------------------------------------------
* mtb_mutex.spice    NAND latch time comparator with metastability filter
*-------------------------------------------------------------------------------
* The cross-coupled NMOS sits next to the latch node and the input NMOS below
* it. Near the metastable point (about 0.49 V at ss_cold) the kit devices are
* near threshold, where the reverse short-channel effect gives the NMOS most
* current for its area at l = 0.25 to 0.4 um and the PMOS at l = 0.15 to
* 0.3 um. tau at ss_cold is 68 ps against 97 ps for the first circuit.

.subckt mtb_mutex a b q1 q2 vdd vss

* nand latch, n1 = nand(a, n2)
xpa1  n1   a    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.30u  ng=1   $ slow restore, see below
xpc1  n1   n2   vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.15u  ng=2
xnc1  n1   n2   sa1  vss  sg13_lv_nmos  w=3.00u  l=0.25u  ng=2
xna1  sa1  a    vss  vss  sg13_lv_nmos  w=2.00u  l=0.13u  ng=1   $ at 3 um its gate load skewed ca by 0.9 ps

* nand latch, n2 = nand(b, n1)
xpa2  n2   b    vdd  vdd  sg13_lv_pmos  w=0.20u  l=0.30u  ng=1
xpc2  n2   n1   vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.15u  ng=2
xnc2  n2   n1   sa2  vss  sg13_lv_nmos  w=3.00u  l=0.25u  ng=2
xna2  sa2  b    vss  vss  sg13_lv_nmos  w=2.00u  l=0.13u  ng=1

* The restore devices are weak on purpose. When the earlier event falls first,
* the grant passes to the later one after 0.9 ns (ff_cold) to 2 ns (ss_hot),
* 1.3 ns at tt and 1.7 ns at ss_cold. With a quick hand-over the later event
* was routed back into the lines at every interval, and the pulses cost about
* 1 pJ a conversion at tt (dt = 150 ps).
* The hand-over does not always wait for the later event. An event that comes
* through a line falls late, because the pairs' inactive edge is slow. At
* ss_cold M4 hands over 0.15 ns before it near dt = 0, where the select still
* crosses mid-rail with the later Tm output and line 4 sees 40 mV, and for
* intervals of 0.6 to 0.85 ns a full pulse enters line 3, 2 or 1. At tt the
* worst seen is a 0.3 V bump on line 2 (dt = 0.6 ns). The code is captured
* before any hand-over, and the pulse ends with the later event: every trace
* is low 6.0 ns after it at ss_cold.

* metastability filter
xpf1  f1   n1   n2   vdd  sg13_lv_pmos  w=0.70u  l=0.13u  ng=1
xnf1  f1   n1   vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1
xpf2  f2   n2   n1   vdd  sg13_lv_pmos  w=0.70u  l=0.13u  ng=1
xnf2  f2   n2   vss  vss  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1

* output buffers, skewed for the rising grant
* The filter draws its charge from the latch node, so it only drives the
* first inverter. The second drives the select of mtb_mux, its dummy, the kit
* buffer and 4 fF of wire, about 20 fF.
xpb1  g1   f1   vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xnb1  g1   f1   vss  vss  sg13_lv_nmos  w=1.50u  l=0.13u  ng=1
xpd1  q1   g1   vdd  vdd  sg13_lv_pmos  w=4.00u  l=0.13u  ng=1
xnd1  q1   g1   vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xpb2  g2   f2   vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xnb2  g2   f2   vss  vss  sg13_lv_nmos  w=1.50u  l=0.13u  ng=1
xpd2  q2   g2   vdd  vdd  sg13_lv_pmos  w=4.00u  l=0.13u  ng=1
xnd2  q2   g2   vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1

.ends mtb_mutex
