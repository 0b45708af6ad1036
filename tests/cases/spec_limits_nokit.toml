# ===========================================================================
# spec_limits_nokit.toml
# Limits for a kit jiago does not size
# ===========================================================================

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -20
res     = "low"
cap     = "low"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 55
unit   = "dB"

[[spec]]
name   = "idd_off"
figure = "op.idd_off_ua"
max    = 1
unit   = "uA"

[[spec]]
name   = "idd"
figure = "op.idd_ua"
max    = 700
unit   = "uA"
