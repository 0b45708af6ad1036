* ===========================================================================
* ideal_probe.spice
* cds_amp_probe of ideal elements, one common-mode loop
* ===========================================================================
.subckt cds_amp_probe vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en xinp xinn ginp ginn xcmc gcmc youtp youtn xpreset preset vdd vss

* bias pins and the latch output
rib    ibias   vss    10k
rxp    xpreset vss    1meg
vbias  vbias   vss    0.6

* loop reference: vocm, or 0.56 V while the preset is set
bref   ref     vss    v = v(vocm) + (0.56 - v(vocm))*v(preset)/v(vdd)

* common-mode sense into cmc, 1 S into 1 kOhm || 159.155 nF with the gate load
g1p    xcmc    vss    outp ref 0.5
g1n    xcmc    vss    outn ref 0.5
r1     xcmc    vss    1k
c1     xcmc    vss    159.154n
cg     gcmc    vss    1p

* sources on cmc, 10 kOhm outputs
g2p    vss     youtp  gcmc vss 0.1m
g2n    vss     youtn  gcmc vss 0.1m
r2p    youtp   vss    10k
r2n    youtn   vss    10k

* Output load, with the bench's 1 pF: 3.979 pF in phi2 (4 MHz), 7.958 pF
* in phi1 (2 MHz) and 15.916 pF in the preset state (1 MHz). The extra
* capacitors hang on conductances of 1 S times the pin level over vdd,
* because an sw element read as open in ngspice's AC analysis.
cop    outp    vss    2.97887p
con    outn    vss    2.97887p
bphp   outp    lphp   i = v(outp,lphp)*v(phi1)/v(vdd)
bphn   outn    lphn   i = v(outn,lphn)*v(phi1)/v(vdd)
cphp   lphp    vss    3.97887p
cphn   lphn    vss    3.97887p
rphp   lphp    vss    1e12
rphn   lphn    vss    1e12
bprp   outp    lprp   i = v(outp,lprp)*v(preset)/v(vdd)
bprn   outn    lprn   i = v(outn,lprn)*v(preset)/v(vdd)
cprp   lprp    vss    7.95775p
cprn   lprn    vss    7.95775p
rprp   lprp    vss    1e12
rprn   lprn    vss    1e12
.ends cds_amp_probe
