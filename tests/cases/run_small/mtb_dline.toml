# ------------------------------------------------------------------------------
# mtb_dline.toml    array configuration of the test run
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40

[[bench]]
name = "dline"
deck = "benches/dline.sp"

[[spec]]
name   = "line16_lsb"
figure = "dline.lsb_ps"
min    = 14
max    = 32
unit   = "ps"
