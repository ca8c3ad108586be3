*-------------------------------------------------------------------------------
* mtb_pair.spice    asymmetric inverter pair, one LSB
*-------------------------------------------------------------------------------
* The rising edge is the active one. xn1 and xp2 carry it and are wide; xp1
* and xn2 only restore the idle state, so they are kept near minimum to take
* their gate and junction load off the active nodes.

.subckt mtb_pair in out vdd vss

* first inverter, fast fall of mid
xn1  mid  in   vss  vss  sg13_lv_nmos  w=2.0u   l=0.13u  ng=2   $ active, sets stage 1 of the LSB
xp1  mid  in   vdd  vdd  sg13_lv_pmos  w=0.4u   l=0.13u  ng=1   $ restore only, inactive edge under 8 LSB

* second inverter, fast rise of out
xn2  out  mid  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ restore only, kit minimum width
xp2  out  mid  vdd  vdd  sg13_lv_pmos  w=3.0u   l=0.13u  ng=2   $ active, 1.5 x xn1 balances the two stages

.ends mtb_pair
