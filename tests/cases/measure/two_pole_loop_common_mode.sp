* ===========================================================================
* two_pole_loop_common_mode.sp
* Two identical halves in one common-mode loop, probed at both outputs
* ===========================================================================

* common-mode sense, 0.5 mS from each side into one node
g1p   n1   0    retp 0    0.5m
g1n   n1   0    retn 0    0.5m
r1    n1   0    1meg
c1    n1   0    159.155p

* non-inverting stages, resistive outputs
g2p   0    fwdp n1   0    0.1m
g2n   0    fwdn n1   0    0.1m
r2p   fwdp 0    10k
r2n   fwdn 0    10k

* capacitive loop inputs, and a resistor that only the difference loads
cinp  retp 0    10p
cinn  retn 0    10p
rdm   retp retn 1k

* cuts in common mode, the current into the ret side
vinjp retp fwdp dc 0 ac 1
vinjn retn fwdn dc 0 ac 1
iinjp 0    retp dc 0 ac 0
iinjn 0    retn dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 1g
wrdata voltage_run.txt v(fwdp) v(fwdn) v(retp) v(retn) i(vinjp) i(vinjn)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
ac dec 50 1 1g
wrdata current_run.txt v(fwdp) v(fwdn) v(retp) v(retn) i(vinjp) i(vinjn)
.endc
.end
