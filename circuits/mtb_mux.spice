*-------------------------------------------------------------------------------
* mtb_mux.spice    crossed transmission-gate multiplexer pair
*-------------------------------------------------------------------------------

.subckt mtb_mux a b sel line pass vdd vss

* select inverter
xps   selb  sel   vdd   vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1   $ same as the MUTEX output stage
xns   selb  sel   vss   vss  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1

* line = sel ? a : b
xnal  line  sel   a     vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpal  line  selb  a     vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1
xnbl  line  selb  b     vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpbl  line  sel   b     vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1

* pass = sel ? b : a
xnbp  pass  sel   b     vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpbp  pass  selb  b     vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1
xnap  pass  selb  a     vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xpap  pass  sel   a     vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1

.ends mtb_mux
