* ===========================================================================
* run_divider.sp
* Resistor divider echoing its output
* ===========================================================================
v1 in 0 1.8
r1 in out 1k
r2 out 0 1k

.control
op
echo "vout_v = $&v(out)"
let half_supply = 0.9
echo "half_supply_v = $&half_supply"
.endc
.end
