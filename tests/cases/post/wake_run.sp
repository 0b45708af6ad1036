* ===========================================================================
* wake_run.sp
* Ideal waveforms on the nets that the wake bench writes
* ===========================================================================
.subckt input_pair vss
vtail  tail  vss  pwl(0 0 10n 0 20n 0.245)
.ends input_pair

.subckt fc_ota vss
xpair  vss   input_pair
.ends fc_ota

.subckt cds_amp outp outn vss
xota   vss   fc_ota
vxinp  xinp  vss  pwl(0 0 10n 0 20n 1.004)
vxinn  xinn  vss  pwl(0 0 10n 0 20n 0.998)
vcmc   cmc   vss  pwl(0 0 10n 0 20n 0.5 40n 0.6)
vbias  vbias vss  pwl(0 0 10n 0 20n 0.62)
vpre   preset vss pwl(0 1.8 29n 1.8 31n 0)
vop    outp  vss  pwl(0 0 10n 0 20n 0.56 30n 0.56 60n 0.9)
von    outn  vss  pwl(0 0 10n 0 20n 0.56 30n 0.56 60n 0.9)
.ends cds_amp

* 0.5 mA from the supply
vdd    vdd   0    1.8
rdd    vdd   0    3.6k
vss    vss   0    0
vocm   vocm  0    0.9
vcmi   vcmi  0    1.0
xdut   outp  outn vss cds_amp

.control
tran 0.1n 261n
wrdata wake.txt v(outp) v(outn) v(vocm) v(vcmi) (v(xdut.xinp)+v(xdut.xinn))/2 v(xdut.cmc) v(xdut.vbias) v(xdut.xota.xpair.tail) v(xdut.preset) v(vdd) i(vdd)
echo "ideal_diff_v = 0.5"
echo "en_rise_ns = 10"
echo "phase_start_ns = 40"
echo "phase_end_ns = 140"
echo "reference_start_ns = 160"
echo "reference_end_ns = 260"
quit
.endc
.end
