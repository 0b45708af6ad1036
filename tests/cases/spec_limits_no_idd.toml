# ===========================================================================
# spec_limits_no_idd.toml
# Limits without a supply current row
# ===========================================================================

kind = "analog"
kit  = "sky130"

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
