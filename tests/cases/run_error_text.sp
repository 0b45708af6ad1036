* ===========================================================================
* run_error_text.sp
* Divider echoing a figure and a stray error
* ===========================================================================
v1 in 0 1.8
r1 in out 1k
r2 out 0 1k

.control
op
echo "error_mv = 1.5"
echo "reference error in bias line"
.endc
.end
