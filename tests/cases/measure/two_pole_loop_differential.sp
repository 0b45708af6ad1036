* ===========================================================================
* two_pole_loop_differential.sp
* Differential two-pole loop with balanced double injection
* ===========================================================================

* inverting stage, 0.5 mS per side on the differential input
g1p   n1p  0    retp  retn  0.5m
g1n   n1n  0    retn  retp  0.5m
r1p   n1p  0    1meg
r1n   n1n  0    1meg
c1p   n1p  0    159.155p
c1n   n1n  0    159.155p

* non-inverting stage, resistive outputs
g2p   0    fwdp n1p  0     0.1m
g2n   0    fwdn n1n  0     0.1m
r2p   fwdp 0    10k
r2n   fwdn 0    10k

* capacitive loop inputs
cinp  retp 0    10p
cinn  retn 0    10p

* balanced cuts
vinjp retp fwdp dc 0 ac 0.5
vinjn retn fwdn dc 0 ac -0.5
iinjp 0    fwdp dc 0 ac 0
iinjn 0    fwdn dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 1g
wrdata voltage_run.txt v(fwdp) v(fwdn) v(retp) v(retn) i(vinjp) i(vinjn)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 50 1 1g
wrdata current_run.txt v(fwdp) v(fwdn) v(retp) v(retn) i(vinjp) i(vinjn)
.endc
.end
