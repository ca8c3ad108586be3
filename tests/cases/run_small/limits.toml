# ------------------------------------------------------------------------------
# limits.toml    small limits file of the test run
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85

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

[[spec]]
name   = "lsb"
figure = "converter.lsb_ps"
min    = 14
max    = 32
unit   = "ps"

[[spec]]
name   = "terr"
figure = "converter.terr_lsb"
min    = -0.8
max    = 0.8
unit   = "LSB"

[[spec]]
name      = "offset_sigma"
figure    = "offset.offset_lsb"
max       = 0.4
unit      = "LSB"
samples   = 3
statistic = "sigma"

[[spec]]
name   = "inl"
figure = "model.inl_lsb"
min    = -1
max    = 1
unit   = "LSB"

[[spec]]
name   = "dnl"
figure = "model.dnl_lsb"
min    = -0.5
max    = 0.5
unit   = "LSB"

[[spec]]
name    = "energy"
figure  = "energy.energy_pj"
max     = 4
unit    = "pJ"
corners = ["tt"]

[[spec]]
name   = "model_agreement"
figure = "converter.carry_model_error_lsb"
min    = -0.25
max    = 0.25
unit   = "LSB"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "count"
corners = ["tt"]

[[spec]]
name    = "flow_setup"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]

[[spec]]
name    = "flow_hold"
figure  = "flow.hold_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]

[[spec]]
name    = "flow_violations"
figure  = "flow.violations"
max     = 0
unit    = "count"
corners = ["tt"]

[[spec]]
name    = "dnl_stretch"
figure  = "model.dnl_lsb"
min     = -0.25
max     = 0.25
unit    = "LSB"
stretch = true

[[spec]]
name    = "jitter"
figure  = "model.jitter_lsb"
max     = 0.15
unit    = "LSB rms"
stretch = true
