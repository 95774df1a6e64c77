# ------------------------------------------------------------------------------
# datasheet_config.toml    Known configuration for the datasheet table tests
# ------------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "model_gain_high"
figure = "model.gain_high"
min    = 400
max    = 600
unit   = "mV/pC"
about  = "Peak gain of the fitted model"

[[spec]]
name   = "rpz_monotonic"
figure = "rpz.min_step"
min    = 1
unit   = "kOhm"
about  = "Smallest Rpz step"
