* ===========================================================================
* fallback_run.sp
* Steep inverter loop that needs the transient op
* ===========================================================================
vdd   vdd  0    1.8
bdrv  drv  0    v = 0.9 - 0.9*tanh(1e7*(v(out) - 0.9))
rdrv  drv  out  1k
cout  out  0    1p

.control
op
let out_cm_err_mv = (v(out) - 0.9)*1e3
let out_diff_mv = 0
let preset = 0
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "preset = $&preset"
quit
.endc
.end
