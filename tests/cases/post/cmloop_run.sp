* ===========================================================================
* cmloop_run.sp
* Three static states echoed like the cmloop bench
* ===========================================================================
.param preset=1 phi1=1
vdd   vdd    0    1.8
vocm  vocm   0    0.9
vpre  preset 0    {1.8*preset}

* outputs at the preset level while the preset is set, else at vocm
bcm   cm     0    v = 0.56 + (1-{preset})*(v(vocm) - 0.56)
bop   outp   0    v = v(cm) + 0.2m
bon   outn   0    v = v(cm) - 0.1m

.control
* preset state
alterparam preset = 1
alterparam phi1 = 1
reset
op
let out_cm_v_preset = 0.5*(v(outp)+v(outn))
let out_diff_mv_preset = (v(outp)-v(outn))*1e3
let preset_preset = v(preset)
let supply_v_preset = v(vdd)
echo "out_cm_v_preset = $&out_cm_v_preset"
echo "out_diff_mv_preset = $&out_diff_mv_preset"
echo "preset_preset = $&preset_preset"
echo "supply_v_preset = $&supply_v_preset"

* phi1 state
alterparam preset = 0
alterparam phi1 = 1
reset
op
let out_cm_err_mv_phi1 = (0.5*(v(outp)+v(outn)) - v(vocm))*1e3
let out_diff_mv_phi1 = (v(outp)-v(outn))*1e3
let preset_phi1 = v(preset)
let supply_v_phi1 = v(vdd)
echo "out_cm_err_mv_phi1 = $&out_cm_err_mv_phi1"
echo "out_diff_mv_phi1 = $&out_diff_mv_phi1"
echo "preset_phi1 = $&preset_phi1"
echo "supply_v_phi1 = $&supply_v_phi1"

* phi2 state
alterparam preset = 0
alterparam phi1 = 0
reset
op
let out_cm_err_mv_phi2 = (0.5*(v(outp)+v(outn)) - v(vocm))*1e3
let out_diff_mv_phi2 = (v(outp)-v(outn))*1e3
let preset_phi2 = v(preset)
let supply_v_phi2 = v(vdd)
echo "out_cm_err_mv_phi2 = $&out_cm_err_mv_phi2"
echo "out_diff_mv_phi2 = $&out_diff_mv_phi2"
echo "preset_phi2 = $&preset_phi2"
echo "supply_v_phi2 = $&supply_v_phi2"
quit
.endc
.end
