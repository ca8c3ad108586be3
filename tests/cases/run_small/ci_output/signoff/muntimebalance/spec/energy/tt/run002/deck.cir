* energy bench, tt (test case)
vdd_ip   vdd   0  {vdd}
vs s_src 0 pwl(0.000000e+00 0 2.200000e-09 0 2.240000e-09 1.2 1.470000e-08 1.2 1.474000e-08 0 2.730000e-08 0 2.734000e-08 1.2 3.980000e-08 1.2 3.984000e-08 0)
vr r_src 0 pwl(0.000000e+00 0 2.300000e-09 0 2.340000e-09 1.2 1.480000e-08 1.2 1.484000e-08 0 2.720000e-08 0 2.724000e-08 1.2 3.970000e-08 1.2 3.974000e-08 0)
.end
