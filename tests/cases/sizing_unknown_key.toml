# ===========================================================================
# sizing_unknown_key.toml
# Sizing whose m1 carries an unknown key
# ===========================================================================

[input_pair.m1]
model   = "nfet_01v8"
w       = 2.5
l       = 0.3
fingers = 8
spacing = 0.3

[input_pair.m2]
model   = "nfet_01v8"
w       = 2.5
l       = 0.3
fingers = 8

[input_pair.mt]
model   = "nfet_01v8"
w       = 3.0
l       = 0.5
fingers = 4
