*-------------------------------------------------------------------------------
* mtb_core.spice    6-bit successive-approximation TDC core
*-------------------------------------------------------------------------------
* Wire estimates of 4 fF stand for about 25 um of Metal2 between blocks.

.subckt mtb_core s r
+ q1_5 q1_4 q1_3 q1_2 q1_1 q1_0
+ q2_5 q2_4 q2_3 q2_2 q2_1 q2_0
+ s_tap r_tap vdd vss

*--------------------------------------------------------------- input buffers
xin_s   s  a5  vdd vss  mtb_inbuf
xin_r   r  b5  vdd vss  mtb_inbuf
xtap_s  s_tap  s  vdd vss  sg13g2_buf_1
xtap_r  r_tap  r  vdd vss  sg13g2_buf_1
cw_a5   a5  vss  4f
cw_b5   b5  vss  4f

*--------------------------------------------------------------- unit array
xarray
+ a5 b5 ca5 cb5
+ line5 a4 ca4 cb4
+ line4 a3 ca3 cb3
+ line3 a2 ca2 cb2
+ line2 a1 ca1 cb1
+ line1 pass1 ca0 cb0
+ vdd vss  mtb_dline

*--------------------------------------------------------------- cells E5 to E1
xe5  ca5  cb5  line5  a4     q1_5  q2_5  vdd vss  mtb_cell
xe4  ca4  cb4  line4  a3     q1_4  q2_4  vdd vss  mtb_cell
xe3  ca3  cb3  line3  a2     q1_3  q2_3  vdd vss  mtb_cell
xe2  ca2  cb2  line2  a1     q1_2  q2_2  vdd vss  mtb_cell
xe1  ca1  cb1  line1  pass1  q1_1  q2_1  vdd vss  mtb_cell

*--------------------------------------------------------------- cell E0
xm0     ca0  cb0  g1_0  g2_0  vdd vss  mtb_mutex
xbq1_0  q1_0  g1_0  vdd vss  sg13g2_buf_1
xbq2_0  q2_0  g2_0  vdd vss  sg13g2_buf_1
cw_ca0  ca0   vss  4f
cw_cb0  cb0   vss  4f
cw_g1_0 g1_0  vss  4f
cw_g2_0 g2_0  vss  4f

.ends mtb_core
