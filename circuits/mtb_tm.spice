*-------------------------------------------------------------------------------
* mtb_tm.spice    matching delay Tm, non-inverting chain
*-------------------------------------------------------------------------------
* Tm is 1.3 times the MUTEX resolution at 1 ps plus the select settling at
* ss_cold (766 ps against 509 + 62 ps). The slow devices are stacks of
* minimum-length devices, whose threshold rises at cold as the latch's does,
* so Tm follows the latch over corners (463 ps at tt, 299 ps at ff_cold).
* Single long devices run 1.2 times longer at ss_hot than at ss_cold, against
* 0.9 for the latch, and gave no smaller cell mismatch (0.37 against 0.34 LSB
* over 30 samples). Only the rising edge is timed. The falling edge takes the
* strong device of every stage (194 ps at ss), because relaxation passes five
* Tm chains in a row.

.subckt mtb_tm in out vdd vss

* input stage, takes the edge ahead of the MUTEX decision
xn1   m1   in   vss  vss  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1
xp1   m1   in   vdd  vdd  sg13_lv_pmos  w=1.40u  l=0.13u  ng=1

* slow rise of m2
xp2a  p2a  m1   vdd  vdd  sg13_lv_pmos  w=0.65u  l=0.13u  ng=1   $ stack width trims Tm
xp2b  p2b  m1   p2a  vdd  sg13_lv_pmos  w=0.65u  l=0.13u  ng=1
xp2c  p2c  m1   p2b  vdd  sg13_lv_pmos  w=0.65u  l=0.13u  ng=1
xp2d  m2   m1   p2c  vdd  sg13_lv_pmos  w=0.65u  l=0.13u  ng=1
xn2   m2   m1   vss  vss  sg13_lv_nmos  w=1.50u  l=0.13u  ng=1

* slow fall of m3
xn3a  n3a  m2   vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xn3b  m3   m2   n3a  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xp3   m3   m2   vdd  vdd  sg13_lv_pmos  w=1.30u  l=0.13u  ng=1

* output stage, drives the multiplexer and the pair behind it
xn4   out  m3   vss  vss  sg13_lv_nmos  w=1.60u  l=0.13u  ng=1   $ fall into about 25 fF
xp4   out  m3   vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1

.ends mtb_tm
