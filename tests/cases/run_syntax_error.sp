* ===========================================================================
* run_syntax_error.sp
* Resistor line with a stray parameter
* ===========================================================================
v1 in 0 1.8
r1 in out 1k 2k 3k
r2 out 0 1k

.control
op
echo "vout_v = $&v(out)"
.endc
.end
