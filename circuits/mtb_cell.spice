*-------------------------------------------------------------------------------
* mtb_cell.spice    one successive-approximation cell, E5 to E1
*-------------------------------------------------------------------------------
* The capacitors are wire estimates of about 25 um of Metal2 (4 fF) on each
* net between blocks. The cell-input pairs and the line sit in the array.

.subckt mtb_cell ca cb line pass q1 q2 vdd vss

*--------------------------------------------------------------- decision
xm    ca  cb  g1  g2  vdd vss  mtb_mutex
xbq1  q1  g1  vdd vss  sg13g2_buf_1
xbq2  q2  g2  vdd vss  sg13g2_buf_1

*--------------------------------------------------------------- matching delays
xtm_a  ca  ta  vdd vss  mtb_tm
xtm_b  cb  tb  vdd vss  mtb_tm

*--------------------------------------------------------------- routing
xmux   ta   tb   g1  line  pass  vdd vss  mtb_mux
xdum   vss  vss  g2  dl    dp    vdd vss  mtb_mux   $ select load on g2, equal to g1's

*--------------------------------------------------------------- wire estimates
cw_ca    ca    vss  4f
cw_cb    cb    vss  4f
cw_ta    ta    vss  4f
cw_tb    tb    vss  4f
cw_line  line  vss  4f
cw_pass  pass  vss  4f
cw_g1    g1    vss  4f
cw_g2    g2    vss  4f

.ends mtb_cell
