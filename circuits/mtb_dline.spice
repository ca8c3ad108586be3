*-------------------------------------------------------------------------------
* mtb_dline.spice    unit array of line and cell-input pairs
*-------------------------------------------------------------------------------
* Every unit is one mtb_pair. The capacitors are estimated wire loads of the
* nets inside the array, 0.4 fF from pair to pair, and go when the array is
* drawn and extracted.

.subckt mtb_dline
+ a5_in a5_out b5_in b5_out a4_in a4_out b4_in b4_out
+ a3_in a3_out b3_in b3_out a2_in a2_out b2_in b2_out
+ a1_in a1_out b1_in b1_out a0_in a0_out b0_in b0_out
+ line16_in line16_out line8_in line8_out line4_in line4_out line2_in line2_out
+ line1_in line1_out
+ vdd vss

*--------------------------------------------------------------- cell-input pairs
xin_a5   a5_in  a5_out  vdd vss  mtb_pair
xin_b5   b5_in  b5_out  vdd vss  mtb_pair
xin_a4   a4_in  a4_out  vdd vss  mtb_pair
xin_b4   b4_in  b4_out  vdd vss  mtb_pair
xin_a3   a3_in  a3_out  vdd vss  mtb_pair
xin_b3   b3_in  b3_out  vdd vss  mtb_pair
xin_a2   a2_in  a2_out  vdd vss  mtb_pair
xin_b2   b2_in  b2_out  vdd vss  mtb_pair
xin_a1   a1_in  a1_out  vdd vss  mtb_pair
xin_b1   b1_in  b1_out  vdd vss  mtb_pair
xin_a0   a0_in  a0_out  vdd vss  mtb_pair
xin_b0   b0_in  b0_out  vdd vss  mtb_pair

*--------------------------------------------------------------- line of 16
xl16_0    line16_in  line16_1   vdd vss  mtb_pair
xl16_1    line16_1   line16_2   vdd vss  mtb_pair
xl16_2    line16_2   line16_3   vdd vss  mtb_pair
xl16_3    line16_3   line16_4   vdd vss  mtb_pair
xl16_4    line16_4   line16_5   vdd vss  mtb_pair
xl16_5    line16_5   line16_6   vdd vss  mtb_pair
xl16_6    line16_6   line16_7   vdd vss  mtb_pair
xl16_7    line16_7   line16_8   vdd vss  mtb_pair
xl16_8    line16_8   line16_9   vdd vss  mtb_pair
xl16_9    line16_9   line16_10  vdd vss  mtb_pair
xl16_10   line16_10  line16_11  vdd vss  mtb_pair
xl16_11   line16_11  line16_12  vdd vss  mtb_pair
xl16_12   line16_12  line16_13  vdd vss  mtb_pair
xl16_13   line16_13  line16_14  vdd vss  mtb_pair
xl16_14   line16_14  line16_15  vdd vss  mtb_pair
xl16_15   line16_15  line16_out vdd vss  mtb_pair
cw16_1    line16_1   vss  0.4f
cw16_2    line16_2   vss  0.4f
cw16_3    line16_3   vss  0.4f
cw16_4    line16_4   vss  0.4f
cw16_5    line16_5   vss  0.4f
cw16_6    line16_6   vss  0.4f
cw16_7    line16_7   vss  0.4f
cw16_8    line16_8   vss  0.4f
cw16_9    line16_9   vss  0.4f
cw16_10   line16_10  vss  0.4f
cw16_11   line16_11  vss  0.4f
cw16_12   line16_12  vss  0.4f
cw16_13   line16_13  vss  0.4f
cw16_14   line16_14  vss  0.4f
cw16_15   line16_15  vss  0.4f

*--------------------------------------------------------------- line of 8
xl8_0    line8_in   line8_1    vdd vss  mtb_pair
xl8_1    line8_1    line8_2    vdd vss  mtb_pair
xl8_2    line8_2    line8_3    vdd vss  mtb_pair
xl8_3    line8_3    line8_4    vdd vss  mtb_pair
xl8_4    line8_4    line8_5    vdd vss  mtb_pair
xl8_5    line8_5    line8_6    vdd vss  mtb_pair
xl8_6    line8_6    line8_7    vdd vss  mtb_pair
xl8_7    line8_7    line8_out  vdd vss  mtb_pair
cw8_1    line8_1    vss  0.4f
cw8_2    line8_2    vss  0.4f
cw8_3    line8_3    vss  0.4f
cw8_4    line8_4    vss  0.4f
cw8_5    line8_5    vss  0.4f
cw8_6    line8_6    vss  0.4f
cw8_7    line8_7    vss  0.4f

*--------------------------------------------------------------- line of 4
xl4_0    line4_in   line4_1    vdd vss  mtb_pair
xl4_1    line4_1    line4_2    vdd vss  mtb_pair
xl4_2    line4_2    line4_3    vdd vss  mtb_pair
xl4_3    line4_3    line4_out  vdd vss  mtb_pair
cw4_1    line4_1    vss  0.4f
cw4_2    line4_2    vss  0.4f
cw4_3    line4_3    vss  0.4f

*--------------------------------------------------------------- line of 2
xl2_0    line2_in   line2_1    vdd vss  mtb_pair
xl2_1    line2_1    line2_out  vdd vss  mtb_pair
cw2_1    line2_1    vss  0.4f

*--------------------------------------------------------------- line of 1
xl1_0    line1_in   line1_out  vdd vss  mtb_pair

.ends mtb_dline
