# ===========================================================================
# prediction_garbled.toml
# Predictions cut off inside a table header
# ===========================================================================

[nominal.tt]
gain_db       = 60.9754
cmfb_phase    = "phi2"
gm_m1_us      = 1232.21

[nominal.ss_hot
gm_m1_us = 1089.34
