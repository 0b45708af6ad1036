# ===========================================================================
# size_gain_at_speed.toml
# Gain row reached only without the phase margin
# ===========================================================================

# Gain row raised from 55 dB to 62.5 dB. The loads up to 1 um fall short of
# the gain, and the 2 um load that reaches it misses the loop phase margin,
# so phase_margin is raised. Rows of 62 dB size, rows of 62.25 dB to 63 dB
# raise phase_margin, and 63.5 dB raises dc_gain.

load_per_side_pf  = 1.0
closed_loop_gain  = 2.0
step_v            = 0.5
current_budget_ua = 700

[input_range]
pixel_min_v            = 0.5
pixel_max_v            = 1.3
pixel_difference_max_v = 0.35
vcmi_v                 = 1.0
vocm_fraction          = 0.5

# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 62.5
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
