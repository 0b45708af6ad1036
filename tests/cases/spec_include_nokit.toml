# ===========================================================================
# spec_include_nokit.toml
# Spec whose limits name an unsupported kit
# ===========================================================================

include = "spec_limits_nokit.toml"

load_per_side_pf = 1.0

closed_loop_gain = 2.0
step_v           = 0.5

[input_range]
pixel_min_v            = 0.5
pixel_max_v            = 1.3
pixel_difference_max_v = 0.35
vcmi_v                 = 1.0
vocm_fraction          = 0.5
