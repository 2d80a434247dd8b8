# ------------------------------------------------------------------------------
# config.toml  rows for the datasheet tests
# ------------------------------------------------------------------------------
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "settling_fullscale_low"
figure = "settling.fullscale_v"
min    = 0.99
unit   = "V"

[[spec]]
name   = "settling_fullscale_high"
figure = "settling.fullscale_v"
max    = 1.01
unit   = "V"

[[spec]]
name   = "comparator_delay"
figure = "comparator.delay_ns"
max    = 12.0
unit   = "ns"
