# ===========================================================================
# prediction_lacks_margin.toml
# Corner tt without pm_deg
# ===========================================================================

[nominal.tt]
gain_db       = 60.9754
cmfb_phase    = "phi2"
gm_m1_us      = 1232.21
gm_mt_us      = 1520.07
gm_m3_us      = 1854.61
gm_m5_us      = 1383.69
gm_m7_us      = 1379.15
gm_m9_us      = 1336
gm_mvb_us     = 1137.52
ro_m1_kohm    = 66.059
ro_mt_kohm    = 18.461
ro_m3_kohm    = 13.326
ro_m5_kohm    = 81.432
ro_m7_kohm    = 79.628
ro_m9_kohm    = 14.912
tail_ua       = 160
branch_ua     = 120
sink_ua       = 40
ugf_mhz       = 139.795
slew_v_per_us = 49.6163
loop_ugf_mhz  = 68.2208
