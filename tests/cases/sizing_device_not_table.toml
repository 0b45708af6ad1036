# ===========================================================================
# sizing_device_not_table.toml
# Sizing whose m1 is a number, not a table
# ===========================================================================

[input_pair]
m1 = 2.5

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
