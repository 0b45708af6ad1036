# ===========================================================================
# sizing_narrow_width.toml
# Sizing with a width under 0.42 um
# ===========================================================================

[input_pair.m1]
model   = "nfet_01v8"
w       = 0.415
l       = 0.3
fingers = 8

[input_pair.m2]
model   = "nfet_01v8"
w       = 0.415
l       = 0.3
fingers = 8

[input_pair.mt]
model   = "nfet_01v8"
w       = 3.0
l       = 0.5
fingers = 4
