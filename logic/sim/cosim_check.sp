mtb_logic co-simulation check
*-------------------------------------------------------------------------------
* cosim_check.sp    mtb_logic in d_cosim, reset and six cycles
*-------------------------------------------------------------------------------
* Cycles start every 25 ns from 5 ns, with 25 ps per LSB: +20.5, -5.5, +8.5
* and -16.5 LSB, expected codes +20, -6, +8 and -17, then a cycle at +4 LSB
* whose grants never rise, then +3.5 LSB, expected code +3. Every relaxation
* drops the grants and hands them to the loser, which raises q1[0] | q2_0
* again with complemented grants. The model is linked into the run folder as
* logic.vvp, because ngspice lowers the case of sim_args, and $DELAY is the
* delay of each kit delay cell in ns.

.param vdd = 1.2

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
vq1_5   q1_5   0 pwl 0 0
+ 6n 0 6.02n 1.2  17.7n 1.2 17.72n 0
+ 42.8n 0 42.82n 1.2  43.1n 1.2 43.12n 0
+ 56n 0 56.02n 1.2  67.7n 1.2 67.72n 0
+ 92.8n 0 92.82n 1.2  93.2125n 1.2 93.2325n 0
+ 131n 0 131.02n 1.2  142.7n 1.2 142.72n 0
vq1_4   q1_4   0 pwl 0 0
+ 17.8n 0 17.82n 1.2  18.3125n 1.2 18.3325n 0
+ 31n 0 31.02n 1.2  42.7n 1.2 42.72n 0
+ 56n 0 56.02n 1.2  67.7n 1.2 67.72n 0
+ 92.8n 0 92.82n 1.2  93.2125n 1.2 93.2325n 0
+ 131n 0 131.02n 1.2  142.7n 1.2 142.72n 0
vq1_3   q1_3   0 pwl 0 0
+ 6n 0 6.02n 1.2  17.7n 1.2 17.72n 0
+ 42.8n 0 42.82n 1.2  43.1n 1.2 43.12n 0
+ 56n 0 56.02n 1.2  67.7n 1.2 67.72n 0
+ 81n 0 81.02n 1.2  92.7n 1.2 92.72n 0
+ 142.8n 0 142.82n 1.2  143.3125n 1.2 143.3325n 0
vq1_2   q1_2   0 pwl 0 0
+ 6n 0 6.02n 1.2  17.7n 1.2 17.72n 0
+ 31n 0 31.02n 1.2  42.7n 1.2 42.72n 0
+ 56n 0 56.02n 1.2  67.7n 1.2 67.72n 0
+ 92.8n 0 92.82n 1.2  93.2125n 1.2 93.2325n 0
+ 142.8n 0 142.82n 1.2  143.3125n 1.2 143.3325n 0
vq1_1   q1_1   0 pwl 0 0
+ 6n 0 6.02n 1.2  17.7n 1.2 17.72n 0
+ 31n 0 31.02n 1.2  42.7n 1.2 42.72n 0
+ 67.8n 0 67.82n 1.2  68.1n 1.2 68.12n 0
+ 92.8n 0 92.82n 1.2  93.2125n 1.2 93.2325n 0
+ 131n 0 131.02n 1.2  142.7n 1.2 142.72n 0
vq1_0   q1_0   0 pwl 0 0
+ 17.8n 0 17.82n 1.2  18.3125n 1.2 18.3325n 0
+ 32.5n 0 32.52n 1.2  42.7n 1.2 42.72n 0
+ 67.8n 0 67.82n 1.2  68.1n 1.2 68.12n 0
+ 92.8n 0 92.82n 1.2  93.2125n 1.2 93.2325n 0
+ 142.8n 0 142.82n 1.2  143.3125n 1.2 143.3325n 0
vq2_0   q2_0   0 pwl 0 0
+ 7.5n 0 7.52n 1.2  17.7n 1.2 17.72n 0
+ 42.8n 0 42.82n 1.2  43.1n 1.2 43.12n 0
+ 57.5n 0 57.52n 1.2  67.7n 1.2 67.72n 0
+ 82.5n 0 82.52n 1.2  92.7n 1.2 92.72n 0
+ 132.5n 0 132.52n 1.2  142.7n 1.2 142.72n 0
vs      s      0 pwl 0 0
+ 5n 0 5.02n 1.2  17.5n 1.2 17.52n 0
+ 30.1375n 0 30.1575n 1.2  42.6375n 1.2 42.6575n 0
+ 55n 0 55.02n 1.2  67.5n 1.2 67.52n 0
+ 80.4125n 0 80.4325n 1.2  92.9125n 1.2 92.9325n 0
+ 105n 0 105.02n 1.2  117.5n 1.2 117.52n 0
+ 130n 0 130.02n 1.2  142.5n 1.2 142.52n 0
vr      r      0 pwl 0 0
+ 5.5125n 0 5.5325n 1.2  18.0125n 1.2 18.0325n 0
+ 30n 0 30.02n 1.2  42.5n 1.2 42.52n 0
+ 55.2125n 0 55.2325n 1.2  67.7125n 1.2 67.7325n 0
+ 80n 0 80.02n 1.2  92.5n 1.2 92.52n 0
+ 105.1n 0 105.12n 1.2  117.6n 1.2 117.62n 0
+ 130.0875n 0 130.1075n 1.2  142.5875n 1.2 142.6075n 0
vrst_n  rst_n  0 pwl 0 0
+ 2n 0 2.02n 1.2

*-------------------------------------------------------------------------------
* Logic
*-------------------------------------------------------------------------------
abridge_in  [rst_n r s q2_0 q1_5 q1_4 q1_3 q1_2 q1_1 q1_0]
+           [d_rst_n d_r d_s d_q2_0 d_q1_5 d_q1_4 d_q1_3 d_q1_2 d_q1_1 d_q1_0]
+           mtb_logic_in
alogic      [d_rst_n d_r d_s d_q2_0 d_q1_5 d_q1_4 d_q1_3 d_q1_2 d_q1_1 d_q1_0]
+           [d_done d_valid d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0]
+           mtb_logic
abridge_out [d_done d_valid d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0]
+           [done valid code_5 code_4 code_3 code_2 code_1 code_0]
+           mtb_logic_out

.model mtb_logic_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model mtb_logic     d_cosim simulation="ivlng" delay=1p
+                    sim_args=["./logic.vvp" "+completion_delay_ns=$DELAY"]
.model mtb_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p

*-------------------------------------------------------------------------------
* Readout
*-------------------------------------------------------------------------------
.control
tran 10p 155n

* At the end of each cycle, and once after the first edge of the cycle that
* does not complete
foreach sample 4n 29n 54n 79n 104n 108n 129n 154n
  let b5 = -1
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  let bv = -1
  let bd = -1
  meas tran b5 find v(code_5) at=$sample
  meas tran b4 find v(code_4) at=$sample
  meas tran b3 find v(code_3) at=$sample
  meas tran b2 find v(code_2) at=$sample
  meas tran b1 find v(code_1) at=$sample
  meas tran b0 find v(code_0) at=$sample
  meas tran bv find v(valid) at=$sample
  meas tran bd find v(done) at=$sample

  * A failed measure leaves its -1 in place
  let failed = (b5 lt -0.5) + (b4 lt -0.5) + (b3 lt -0.5) + (b2 lt -0.5) + (b1 lt -0.5) + (b0 lt -0.5) + (bv lt -0.5) + (bd lt -0.5)
  if failed gt 0
    echo "measure failed at $sample"
  end

  let code_value  = -32*(b5 gt 0.6) + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
  let valid_value = bv gt 0.6
  let done_value  = bd gt 0.6
  echo "time = $sample code = $&code_value valid = $&valid_value done = $&done_value"
end
.endc

.end
