mtb_dline 16 LSB line against its bypass
*-------------------------------------------------------------------------------
* dline.sp    16 LSB line of the unit array against its bypass
*-------------------------------------------------------------------------------
* One pulse reaches line5 and a4 through equal kit buffers, as the line and
* pass outputs of cell E5 would carry it. lsb_ps is the delay from line5 to
* cb4 less that from a4 to ca4 on the rising edge, over 16. fall_ps is the
* same difference on the falling edge over 8, the inactive edge of one pair.

*-------------------------------------------------------------------------------
* Supplies and pulse
*-------------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vss     vss     0  0
vedge   edge    0  pwl 0 0 100p 0 140p {vdd} 1.2n {vdd} 1.24n 0

xshape  shaped  edge    vdd vss  sg13g2_buf_1
xline   line5   shaped  vdd vss  sg13g2_buf_1
xpass   a4      shaped  vdd vss  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Array, other inputs idle low
*-------------------------------------------------------------------------------
xarray
+ vss vss ca5 cb5
+ line5 a4 ca4 cb4
+ vss vss ca3 cb3
+ vss vss ca2 cb2
+ vss vss ca1 cb1
+ vss vss ca0 cb0
+ vdd vss  mtb_dline

* MUTEX and Tm inputs of cell E4, as kit gates of about their gate area
xmutex_a  na  ca4  vdd vss  sg13g2_inv_2
xtm_a     ta  ca4  vdd vss  sg13g2_inv_1
xmutex_b  nb  cb4  vdd vss  sg13g2_inv_2
xtm_b     tb  cb4  vdd vss  sg13g2_inv_1

*-------------------------------------------------------------------------------
* Measurement
*-------------------------------------------------------------------------------
.tran 1p 4.5n 0 5p

.meas tran line_s  trig v(line5) val={vdd/2} rise=1  targ v(cb4) val={vdd/2} rise=1
.meas tran pass_s  trig v(a4)    val={vdd/2} rise=1  targ v(ca4) val={vdd/2} rise=1
.meas tran lsb_ps  param='(line_s - pass_s) / 16 * 1e12'

.meas tran line_f  trig v(line5) val={vdd/2} fall=1  targ v(cb4) val={vdd/2} fall=1
.meas tran pass_f  trig v(a4)    val={vdd/2} fall=1  targ v(ca4) val={vdd/2} fall=1
.meas tran fall_ps param='(line_f - pass_f) / 8 * 1e12'

.end
