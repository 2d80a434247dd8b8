# ------------------------------------------------------------------------------
# limits.toml  included rows for the datasheet tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "levels_inl"
figure = "levels.inl_lsb"
max    = 2.0
unit   = "LSB"

[[spec]]
name   = "sine_sndr"
figure = "sine.sndr_db"
min    = 56.0
unit   = "dB"

[[spec]]
name   = "offset"
figure = "offset.offset_mv"
min    = -20.0
max    = 20.0
unit   = "mV"

[[spec]]
name   = "power_2ms"
figure = "power.total_uw"
max    = 40.0
unit   = "uW"

[[spec]]
name    = "power_2ms_stretch"
figure  = "power.total_uw"
max     = 25.0
unit    = "uW"
stretch = true

[[spec]]
name   = "power_200k"
figure = "power_lp.total_uw"
max    = 6.0
unit   = "uW"

[[spec]]
name   = "model_sndr"
figure = "model.sndr_db"
min    = 56.0
unit   = "dB"

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0
unit   = "checks"
