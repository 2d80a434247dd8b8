# ------------------------------------------------------------------------------
# cdac_config.toml  array rows for the datasheet tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "unit_matching"
figure = "cdac.unit_ff"
max    = 0.006
unit   = "ratio"

[[spec]]
name   = "topplate_load"
figure = "cdac.load_ff"
max    = 110
unit   = "fF"
