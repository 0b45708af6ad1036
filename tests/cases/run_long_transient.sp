* ===========================================================================
* run_long_transient.sp
* Transient far longer than any test time-out
* ===========================================================================
v1 in 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1p

.control
tran 1p 100m
echo "vout_v = $&v(out)"
.endc
.end
