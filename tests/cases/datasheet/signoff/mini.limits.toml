# --------------------------------------------------------------------
# mini.limits.toml   rows of the datasheet table tests
# --------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.89
temp    = 85

[[spec]]
name   = "gain_1k"
figure = "tran.gain_db"
min    = -0.4
max    = 0.2
unit   = "dB"
about  = "gain at 1 kHz"

[[spec]]
name    = "power_tt"
figure  = "tran.power_uw"
max     = 250
unit    = "uW"
about   = "power at the typical corner"
corners = ["tt"]

[[spec]]
name    = "dr_stretch"
figure  = "noise.dr_db"
min     = 82
unit    = "dB"
about   = "dynamic range"
stretch = true

[[spec]]
name    = "gain_mismatch"
figure  = "tran.gain_db"
min     = -0.4
max     = 0.2
unit    = "dB"
about   = "gain in mismatch"
samples = 3

[[spec]]
name   = "ripple"
figure = "model.ripple_db"
max    = 0.3
unit   = "dB"
about  = "passband ripple on the model"
