# ------------------------------------------------------------------------------
# muntimebalance.toml    configuration of the test run
# ------------------------------------------------------------------------------

include = "tests/cases/run_small/limits.toml"

[[bench]]
name    = "converter"
command = "true"

[[bench]]
name    = "model"
command = "true"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "logic in Icarus"

[[bench]]
name       = "flow"
command    = "true"
no_corners = "one routed run"

[[spec]]
name      = "cell_path_sigma"
figure    = "cellmismatch.path_lsb"
max       = 0.10
unit      = "LSB"
samples   = 3
statistic = "sigma"
corners   = ["tt"]
stretch   = true
