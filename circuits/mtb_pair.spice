*-------------------------------------------------------------------------------
* mtb_pair.spice    asymmetric inverter pair, two LSB
*-------------------------------------------------------------------------------
* The rising edge is the active one and crosses the pair in two LSB. xn1 and
* xp2 carry it; xp1 and xn2 only restore the idle state. The poly resistor in
* the drain of xp2 carries a large share of the rising delay and little of the
* falling one. It follows its own corner rather than the MOS one, so the drawn
* pair spreads 2.06 times from ff_cold to ss_cold, against 2.4 without it.

.subckt mtb_pair in out vdd vss

* first inverter, fast fall of mid
xn1  mid   in   vss  vss  sg13_lv_nmos  w=2.40u  l=0.13u  ng=2   $ narrow, mid is light once drawn
xp1  mid   in   vdd  vdd  sg13_lv_pmos  w=0.90u  l=0.13u  ng=1   $ restore, inactive edge 210 ps at ss

* second inverter, rise of out through the resistor
xp2  pd    mid  vdd  vdd  sg13_lv_pmos  w=4.90u  l=0.13u  ng=2   $ wide, lowers the MOS share of the spread
xr   pd    out  vss  rppd  w=0.5u  l=3.35u                        $ passive share, sets the LSB
xn2  out   mid  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   $ restore, for the inactive edge

.ends mtb_pair
