*-------------------------------------------------------------------------------
* mtb_tm.spice    matching delay Tm, non-inverting chain
*-------------------------------------------------------------------------------
* Only the rising edge needs Tm. The falling edge takes the strong side of
* every stage, so relaxation is not held up by five Tm delays in a row.

.subckt mtb_tm in out vdd vss

* input stage
* Fast and low threshold, so the edge is taken before the MUTEX kicks back
* onto the pair output.
xn1  m1   in   vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xp1  m1   in   vdd  vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* delay stages, long channel on the rising path only
xp2  m2   m1   vdd  vdd  sg13_lv_pmos  w=0.30u  l=1.00u  ng=1   $ sets most of Tm
xn2  m2   m1   vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xn3  m3   m2   vss  vss  sg13_lv_nmos  w=0.20u  l=1.00u  ng=1   $ sets most of Tm
xp3  m3   m2   vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1

* output stage, drives the multiplexer
xp4  out  m3   vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xn4  out  m3   vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

.ends mtb_tm
