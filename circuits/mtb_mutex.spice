*-------------------------------------------------------------------------------
* mtb_mutex.spice    NAND latch time comparator with metastability filter
*-------------------------------------------------------------------------------
* The latch sits near threshold while it is metastable, where the kit devices
* carry more current at l = 0.15 to 0.2 um than at minimum length. The longer
* channels lower tau, by about a quarter at ss_cold.

.subckt mtb_mutex a b q1 q2 vdd vss

* nand latch, n1 = nand(a, n2)
xpa1  n1   a    vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
xpc1  n1   n2   vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.15u  ng=1
xna1  n1   a    sa1  vss  sg13_lv_nmos  w=2.00u  l=0.20u  ng=1
xnc1  sa1  n2   vss  vss  sg13_lv_nmos  w=2.00u  l=0.20u  ng=1

* nand latch, n2 = nand(b, n1)
xpa2  n2   b    vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.15u  ng=1
xpc2  n2   n1   vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.15u  ng=1
xna2  n2   b    sa2  vss  sg13_lv_nmos  w=2.00u  l=0.20u  ng=1
xnc2  sa2  n1   vss  vss  sg13_lv_nmos  w=2.00u  l=0.20u  ng=1

* metastability filter
xpf1  f1   n1   n2   vdd  sg13_lv_pmos  w=0.70u  l=0.13u  ng=1
xnf1  f1   n1   vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xpf2  f2   n2   n1   vdd  sg13_lv_pmos  w=0.70u  l=0.13u  ng=1
xnf2  f2   n2   vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* output buffers
* The filter draws its output charge from the latch node, so the select load
* is kept off the latch by two inverters, which keep the q1/q2 polarity.
* The last stage matches the select inverter of mtb_mux, because the two hold
* the transmission-gate gates and a weaker hold on one side skews the paths.
xpb1  g1   f1   vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   $ restore only
xnb1  g1   f1   vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpd1  q1   g1   vdd  vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1
xnd1  q1   g1   vss  vss  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1
xpb2  g2   f2   vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   $ restore only
xnb2  g2   f2   vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpd2  q2   g2   vdd  vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1
xnd2  q2   g2   vss  vss  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1

.ends mtb_mutex
