*-------------------------------------------------------------------------------
* mtb_core.spice    6-bit successive-approximation TDC core
*-------------------------------------------------------------------------------
* The capacitors are estimated wire loads of the nets between blocks: 4 fF for
* about 25 um of Metal2 on the trace, select and tap nets. A line's return gets
* the array's own 0.4 fF so that the line adds pair delays and nothing else.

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
+ a5 ca5 b5 cb5 a4 ca4 b4 cb4
+ a3 ca3 b3 cb3 a2 ca2 b2 cb2
+ a1 ca1 b1 cb1 a0 ca0 b0 cb0
+ line5 b4 line4 b3 line3 b2 line2 b1
+ line1 b0
+ vdd vss mtb_dline

*--------------------------------------------------------------- cell E5, line of 16
xm5     ca5  cb5  g1_5  g2_5  vdd vss  mtb_mutex
xtm_a5  ca5  ta5  vdd vss  mtb_tm
xtm_b5  cb5  tb5  vdd vss  mtb_tm
xmux5   ta5  tb5  g1_5  line5  a4  vdd vss  mtb_mux
xdum5   vss  vss  g2_5  dl5  dp5  vdd vss  mtb_mux
xbq1_5  q1_5  g1_5  vdd vss  sg13g2_buf_1
xbq2_5  q2_5  g2_5  vdd vss  sg13g2_buf_1
cw_ca5    ca5    vss  4f
cw_cb5    cb5    vss  4f
cw_ta5    ta5    vss  4f
cw_tb5    tb5    vss  4f
cw_line5  line5  vss  4f
cw_a4     a4     vss  4f
cw_g1_5   g1_5   vss  4f
cw_g2_5   g2_5   vss  4f
cw_b4     b4     vss  0.4f

*--------------------------------------------------------------- cell E4, line of 8
xm4     ca4  cb4  g1_4  g2_4  vdd vss  mtb_mutex
xtm_a4  ca4  ta4  vdd vss  mtb_tm
xtm_b4  cb4  tb4  vdd vss  mtb_tm
xmux4   ta4  tb4  g1_4  line4  a3  vdd vss  mtb_mux
xdum4   vss  vss  g2_4  dl4  dp4  vdd vss  mtb_mux
xbq1_4  q1_4  g1_4  vdd vss  sg13g2_buf_1
xbq2_4  q2_4  g2_4  vdd vss  sg13g2_buf_1
cw_ca4    ca4    vss  4f
cw_cb4    cb4    vss  4f
cw_ta4    ta4    vss  4f
cw_tb4    tb4    vss  4f
cw_line4  line4  vss  4f
cw_a3     a3     vss  4f
cw_g1_4   g1_4   vss  4f
cw_g2_4   g2_4   vss  4f
cw_b3     b3     vss  0.4f

*--------------------------------------------------------------- cell E3, line of 4
xm3     ca3  cb3  g1_3  g2_3  vdd vss  mtb_mutex
xtm_a3  ca3  ta3  vdd vss  mtb_tm
xtm_b3  cb3  tb3  vdd vss  mtb_tm
xmux3   ta3  tb3  g1_3  line3  a2  vdd vss  mtb_mux
xdum3   vss  vss  g2_3  dl3  dp3  vdd vss  mtb_mux
xbq1_3  q1_3  g1_3  vdd vss  sg13g2_buf_1
xbq2_3  q2_3  g2_3  vdd vss  sg13g2_buf_1
cw_ca3    ca3    vss  4f
cw_cb3    cb3    vss  4f
cw_ta3    ta3    vss  4f
cw_tb3    tb3    vss  4f
cw_line3  line3  vss  4f
cw_a2     a2     vss  4f
cw_g1_3   g1_3   vss  4f
cw_g2_3   g2_3   vss  4f
cw_b2     b2     vss  0.4f

*--------------------------------------------------------------- cell E2, line of 2
xm2     ca2  cb2  g1_2  g2_2  vdd vss  mtb_mutex
xtm_a2  ca2  ta2  vdd vss  mtb_tm
xtm_b2  cb2  tb2  vdd vss  mtb_tm
xmux2   ta2  tb2  g1_2  line2  a1  vdd vss  mtb_mux
xdum2   vss  vss  g2_2  dl2  dp2  vdd vss  mtb_mux
xbq1_2  q1_2  g1_2  vdd vss  sg13g2_buf_1
xbq2_2  q2_2  g2_2  vdd vss  sg13g2_buf_1
cw_ca2    ca2    vss  4f
cw_cb2    cb2    vss  4f
cw_ta2    ta2    vss  4f
cw_tb2    tb2    vss  4f
cw_line2  line2  vss  4f
cw_a1     a1     vss  4f
cw_g1_2   g1_2   vss  4f
cw_g2_2   g2_2   vss  4f
cw_b1     b1     vss  0.4f

*--------------------------------------------------------------- cell E1, line of 1
xm1     ca1  cb1  g1_1  g2_1  vdd vss  mtb_mutex
xtm_a1  ca1  ta1  vdd vss  mtb_tm
xtm_b1  cb1  tb1  vdd vss  mtb_tm
xmux1   ta1  tb1  g1_1  line1  a0  vdd vss  mtb_mux
xdum1   vss  vss  g2_1  dl1  dp1  vdd vss  mtb_mux
xbq1_1  q1_1  g1_1  vdd vss  sg13g2_buf_1
xbq2_1  q2_1  g2_1  vdd vss  sg13g2_buf_1
cw_ca1    ca1    vss  4f
cw_cb1    cb1    vss  4f
cw_ta1    ta1    vss  4f
cw_tb1    tb1    vss  4f
cw_line1  line1  vss  4f
cw_a0     a0     vss  4f
cw_g1_1   g1_1   vss  4f
cw_g2_1   g2_1   vss  4f
cw_b0     b0     vss  0.4f

*--------------------------------------------------------------- cell E0
xm0     ca0  cb0  g1_0  g2_0  vdd vss  mtb_mutex
xbq1_0  q1_0  g1_0  vdd vss  sg13g2_buf_1
xbq2_0  q2_0  g2_0  vdd vss  sg13g2_buf_1
cw_ca0    ca0    vss  4f
cw_cb0    cb0    vss  4f
cw_g1_0   g1_0   vss  4f
cw_g2_0   g2_0   vss  4f

.ends mtb_core
