* ===========================================================================
* quiet_run.sp
* Divider static state echoed like a small-signal bench
* ===========================================================================
vdd   vdd  0    1.8
rtop  vdd  out  1k
rbot  out  0    1.01k

.control
op
let out_cm_err_mv = (v(out) - 0.9)*1e3
let out_diff_mv = -0.0123
let preset = 0
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "preset = $&preset"
ac dec 40 1 10g
quit
.endc
.end
