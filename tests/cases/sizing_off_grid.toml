# ===========================================================================
# sizing_off_grid.toml
# Sizing with a width off the 5 nm grid
# ===========================================================================

[input_pair.m1]
model   = "nfet_01v8"
w       = 2.502
l       = 0.3
fingers = 8

[input_pair.m2]
model   = "nfet_01v8"
w       = 2.502
l       = 0.3
fingers = 8

[input_pair.mt]
model   = "nfet_01v8"
w       = 3.0
l       = 0.5
fingers = 4
