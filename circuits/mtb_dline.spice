*-------------------------------------------------------------------------------
* mtb_dline.spice    unit array, lines and cell-input pairs
*-------------------------------------------------------------------------------
* The drawn core. Each line runs from its multiplexer's line output to the
* cell-input pair on trace b of the next cell; each bypass runs from the pass
* output to the cell-input pair on trace a. Wiring comes from the extracted
* layout. The dummy units of the layout have every terminal on a supply, so
* LVS drops them and they are not drawn here.

.subckt mtb_dline
+ a5 b5 ca5 cb5
+ line5 a4 ca4 cb4
+ line4 a3 ca3 cb3
+ line3 a2 ca2 cb2
+ line2 a1 ca1 cb1
+ line1 pass1 ca0 cb0
+ vdd vss

*--------------------------------------------------------------- cell-input pairs
xin_a5   a5  ca5  vdd vss  mtb_pair_in
xin_b5   b5  cb5  vdd vss  mtb_pair_in
xin_a4   a4  ca4  vdd vss  mtb_pair_in
xin_b4   b4  cb4  vdd vss  mtb_pair_in
xin_a3   a3  ca3  vdd vss  mtb_pair_in
xin_b3   b3  cb3  vdd vss  mtb_pair_in
xin_a2   a2  ca2  vdd vss  mtb_pair_in
xin_b2   b2  cb2  vdd vss  mtb_pair_in
xin_a1   a1  ca1  vdd vss  mtb_pair_in
xin_b1   b1  cb1  vdd vss  mtb_pair_in
xin_a0   a0  ca0  vdd vss  mtb_pair_in
xin_b0   b0  cb0  vdd vss  mtb_pair_in

*--------------------------------------------------------------- line of 16, cell E5
xl16_0   line5  l16_1  vdd vss  mtb_pair
xl16_1   l16_1  l16_2  vdd vss  mtb_pair
xl16_2   l16_2  l16_3  vdd vss  mtb_pair
xl16_3   l16_3  l16_4  vdd vss  mtb_pair
xl16_4   l16_4  l16_5  vdd vss  mtb_pair
xl16_5   l16_5  l16_6  vdd vss  mtb_pair
xl16_6   l16_6  l16_7  vdd vss  mtb_pair
xl16_7   l16_7  b4  vdd vss  mtb_pair

*--------------------------------------------------------------- line of 8, cell E4
xl8_0   line4  l8_1  vdd vss  mtb_pair
xl8_1   l8_1  l8_2  vdd vss  mtb_pair
xl8_2   l8_2  l8_3  vdd vss  mtb_pair
xl8_3   l8_3  b3  vdd vss  mtb_pair

*--------------------------------------------------------------- line of 4, cell E3
xl4_0   line3  l4_1  vdd vss  mtb_pair
xl4_1   l4_1  b2  vdd vss  mtb_pair

*--------------------------------------------------------------- line of 2, cell E2
xl2_0   line2  b1  vdd vss  mtb_pair

*--------------------------------------------------------------- line of 1, cell E1
* slow pair on the line path against a unit pair on the pass path
xl1_slow  line1  b0  vdd vss  mtb_pair_slow
xl1_pass  pass1  a0  vdd vss  mtb_pair

.ends mtb_dline
