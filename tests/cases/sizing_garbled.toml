# ===========================================================================
# sizing_garbled.toml
# Sizing with a broken table header
# ===========================================================================

[input_pair.m1
model = "nfet_01v8"
w = 2.5
