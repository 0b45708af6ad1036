# ===========================================================================
# sizing_missing_device.toml
# Sizing without a tail device
# ===========================================================================

[input_pair.m1]
model   = "nfet_01v8"
w       = 2.5
l       = 0.3
fingers = 8

[input_pair.m2]
model   = "nfet_01v8"
w       = 2.5
l       = 0.3
fingers = 8
