# --------------------------------------------------------------------
# mini.toml   configuration of the datasheet table tests
# --------------------------------------------------------------------
include = "signoff/mini.limits.toml"

[[spec]]
name   = "pm_ota1"
figure = "stab.pm_deg"
min    = 55
unit   = "deg"
about  = "OTA 1 phase margin"
