*-------------------------------------------------------------------------------
* mtb_pair_in.spice    cell-input pair, fast inactive edge
*-------------------------------------------------------------------------------
* The first inverter is the unit pair's, so a multiplexer output sees the same
* load and switching threshold whether it feeds a line or a cell input. The
* second stage carries no LSB and drives the MUTEX and the Tm chain, so it has
* no resistor and a strong restore for a fast fall in relaxation.

.subckt mtb_pair_in in out vdd vss

* first inverter, as the unit pair
xn1  mid   in   vss  vss  sg13_lv_nmos  w=2.40u  l=0.13u  ng=2
xp1  mid   in   vdd  vdd  sg13_lv_pmos  w=0.90u  l=0.13u  ng=1

* second inverter, same load on mid as the unit pair
xp2  out   mid  vdd  vdd  sg13_lv_pmos  w=2.50u  l=0.13u  ng=2
xn2  out   mid  vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

.ends mtb_pair_in
