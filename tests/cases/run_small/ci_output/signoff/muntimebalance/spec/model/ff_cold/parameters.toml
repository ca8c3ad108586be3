# model parameters, ps; written by the model's block runs
corner = "ff_cold"
source = "ideal lines, test case"
inputs = 0.000000

[line]
"5" = 320.000000
"4" = 160.000000
"3" = 80.000000
"2" = 40.000000
"1" = 20.000000

[mux_a]
"5" = 0.000000
"4" = 0.000000
"3" = 0.000000
"2" = 0.000000
"1" = 0.000000

[mux_b]
"5" = 0.000000
"4" = 0.000000
"3" = 0.000000
"2" = 0.000000
"1" = 0.000000

[offset]
"5" = 0.000000
"4" = 0.000000
"3" = 0.000000
"2" = 0.000000
"1" = 0.000000
"0" = 0.000000
