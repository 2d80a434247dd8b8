# ------------------------------------------------------------------------------
# sampler_config.toml  sampler rows for the datasheet tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "sampler_sfdr"
figure = "sampler.sfdr_db"
min    = 70.0
unit   = "dB"

[[spec]]
name   = "sampler_boost"
figure = "sampler.boost_vdda"
min    = 0.85
unit   = "VDDA"
