# ===========================================================================
# size_input_range_crossing.toml
# Input common mode above the crossing supply
# ===========================================================================

# Only ff_cold is given, so an input common mode of 1.65 V is accepted,
# although it is above the 1.62 V supply of the ss_cold crossing that the
# switches are held to. Above 1.5727 V the tail replica mr keeps less than
# its 50 mV saturation margin at ff_cold, and less as the input rises, so
# input_range is raised for the replica before the switches are sized. No
# input common mode above the crossing supply reaches the switch check, so
# the case stays as a listed miss.

load_per_side_pf  = 1.0
closed_loop_gain  = 2.0
step_v            = 0.5
current_budget_ua = 700

[input_range]
pixel_min_v            = 0.5
pixel_max_v            = 1.3
pixel_difference_max_v = 0.35
vcmi_v                 = 1.65
vocm_fraction          = 0.5

# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -20
res     = "low"
cap     = "low"

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 55
unit   = "dB"

[[spec]]
name   = "ugf"
figure = "ac.ugf_mhz"
min    = 100
unit   = "MHz"

[[spec]]
name   = "pm"
figure = "loop.pm_deg"
min    = 60
unit   = "deg"

[[spec]]
name   = "cmfb_pm"
figure = "cmloop.pm_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "settle"
figure = "step.settle_ns"
max    = 50
unit   = "ns"

[[spec]]
name   = "settle_input_step"
figure = "bigstep.settle_ns"
max    = 50
unit   = "ns"

[[spec]]
name   = "idd_off"
figure = "op.idd_off_ua"
max    = 1
unit   = "uA"

# ---------------------------------------------------------------------------
# Stretch row
# ---------------------------------------------------------------------------

[[spec]]
name    = "noise"
figure  = "noise.vn_out_uvrms"
max     = 300
unit    = "uV"
stretch = true
about   = "differential output noise of one CDS sample: the charge sampled at the end of reset plus the amplify-phase noise integrated from 1 kHz to 10 GHz"
