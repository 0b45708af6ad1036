# ===========================================================================
# spec_garbled.toml
# Spec with a broken table header
# ===========================================================================

load_per_side_pf = 1.0

[input_range
pixel_min_v = 0.5
