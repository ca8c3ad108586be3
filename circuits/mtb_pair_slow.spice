*-------------------------------------------------------------------------------
* mtb_pair_slow.spice    unit pair with added gate load, three LSB
*-------------------------------------------------------------------------------
* The unit pair with gate loads on both of its stages, so that its extra delay
* holds one LSB over corners. A load on mid alone is NMOS-driven and runs 5%
* long at ss_hot; the share on out, behind the resistor, runs short there.
* The input devices are the unit pair's, so the multiplexer of cell E1 sees
* equal loads on both outputs.

.subckt mtb_pair_slow in out vdd vss

* first inverter, as the unit pair
xn1  mid   in   vss  vss  sg13_lv_nmos  w=2.40u  l=0.13u  ng=2
xp1  mid   in   vdd  vdd  sg13_lv_pmos  w=0.90u  l=0.13u  ng=1

* second inverter, as the unit pair
xp2  pd    mid  vdd  vdd  sg13_lv_pmos  w=4.90u  l=0.13u  ng=2
xr   pd    out  vss  rppd  w=0.5u  l=3.35u
xn2  out   mid  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* added gate load, one LSB between them
xcm  vdd   mid  vdd  vdd  sg13_lv_pmos  w=0.94u  l=0.50u  ng=1
xco  vss   out  vss  vss  sg13_lv_nmos  w=2.50u  l=0.13u  ng=2

.ends mtb_pair_slow
