# ===========================================================================
# spec_duplicate_corner.toml
# Spec with two corners of one name
# ===========================================================================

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
name    = "tt"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"
