# ------------------------------------------------------------------------------
# datasheet_limits.toml    Known rows for the datasheet table tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_cold"
process = "ss"

[[corner]]
name    = "ff_hot"
process = "ff"

[[spec]]
name   = "gain_high"
figure = "pulse.gain_high"
min    = 400
max    = 600
unit   = "mV/pC"
about  = "Peak gain, high range"

[[spec]]
name   = "psrr_disturbance"
figure = "psrr.disturb"
max    = 2.5
unit   = "mV"
about  = "Peak disturbance | each range"

[[spec]]
name   = "enc"
figure = "noise.enc"
max    = 2
unit   = "fC"
about  = "Equivalent noise charge"

[[spec]]
name      = "offset"
figure    = "offset.offset"
max       = 4
unit      = "mV"
about     = "Discriminator offset, sigma of samples"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "power"
figure  = "power.power"
max     = 7
unit    = "mW"
about   = "Supply power at rest"
corners = ["tt"]
reason  = "stated at the typical corner"

[[spec]]
name    = "time_walk"
figure  = "walk.walk"
max     = 5
unit    = "ns"
about   = "Time walk"
stretch = true
