* ===========================================================================
* run_ignored_line.sp
* Resistor line without a value
* ===========================================================================
* ngspice drops the short line with a warning and exits 0.
v1 in 0 1.8
r1 in out
r2 out 0 1k

.control
op
echo "vout_v = $&v(out)"
.endc
.end
