# ------------------------------------------------------------------------------
# comparator_config.toml  comparator rows for the datasheet tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "comparator_delay"
figure = "comparator.delay_ns"
max    = 12.0
unit   = "ns"

[[spec]]
name   = "comparator_offset"
figure = "comparator_offset.offset_mv"
min    = -0.2
max    = 0.2
unit   = "mV"
