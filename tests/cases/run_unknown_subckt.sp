* ===========================================================================
* run_unknown_subckt.sp
* Divider calling a subcircuit never defined
* ===========================================================================
v1 in 0 1.8
x1 in out divider_missing
r2 out 0 1k

.control
op
echo "vout_v = $&v(out)"
.endc
.end
