*-------------------------------------------------------------------------------
* mtb_mux.spice    crossed transmission-gate multiplexer pair
*-------------------------------------------------------------------------------
* The gates load the Tm output, the grant and the line's first pair, so they
* are a fifth smaller than the first circuit's. That adds 4 ps to each path at
* ss_cold and takes 13 ps off the select settling and 9 fJ off each cell.

.subckt mtb_mux a b sel line pass vdd vss

* select inverter, settles selb 62 ps after the grant at ss_cold
xps   selb  sel   vdd   vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
xns   selb  sel   vss   vss  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1

* line = sel ? a : b
xnal  line  sel   a     vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xpal  line  selb  a     vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
xnbl  line  selb  b     vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xpbl  line  sel   b     vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1

* pass = sel ? b : a
xnbp  pass  sel   b     vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xpbp  pass  selb  b     vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
xnap  pass  selb  a     vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xpap  pass  sel   a     vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1

.ends mtb_mux
