*-------------------------------------------------------------------------------
* mtb_inbuf.spice    input edge buffer ahead of cell E5
*-------------------------------------------------------------------------------
* Two plain inverters. S and R each get one, so only their matching matters;
* the second stage is sized to give the first cell-input pair a sharp edge.

.subckt mtb_inbuf in out vdd vss

* first stage, light load on the outside driver
xn1  mid  in   vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1
xp1  mid  in   vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1

* second stage
xn2  out  mid  vss  vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=2
xp2  out  mid  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.13u  ng=2

.ends mtb_inbuf
