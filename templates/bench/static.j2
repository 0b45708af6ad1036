{#- Static states of cds_amp_probe for the small-signal benches -#}
{% macro supplies(s) %}
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
vocm vocm 0 {vdd*{{ s.vocm_fraction }}}
vcmi vcmi 0 {{ s.vcmi }}
iref vdd ibias {{ s.ibias }}
ven en 0 {vdd}
{% endmacro %}

{# phi1 is 1 in the reset state and 0 in the amplify state #}
{% macro phases() %}
.param phi1=0
vphi1 phi1 0 {vdd*phi1}
vphi1e phi1e 0 {vdd*phi1}
vphi2 phi2 0 {vdd*(1-phi1)}
* The preset is open in every state of these benches.
vpreset preset 0 0
{% endmacro %}

{% macro dut(s) %}
xdut vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en xinp xinn ginp ginn xcmc gcmc xpreset preset vdd vss cds_amp_probe
cloadp outp 0 {{ s.load }}
cloadn outn 0 {{ s.load }}
{% endmacro %}

{% macro common_mode_path() %}
* cmc: the charge balance of Cc and Cr holds cmc - vbcm at the output
* common-mode error. The off switches on cmc leak about 0.5 pA at tt, which
* would swamp a 1 TOhm path, so the path is 10 MOhm; with the 1.6 pF on cmc
* its pole is near 10 kHz, far below the common-mode crossover. An inductor
* here let Newton iteration settle with both outputs at vss.
bcmlaw cmlaw 0 v = v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vocm)
rcmlaw xcmc cmlaw 10meg
{% endmacro %}

{% macro differential_servo() %}
* Differential output held at zero by a servo filtered far below 1 Hz, so it
* acts at DC only.
bdmlaw dmlaw 0 v = -{{ servo_gain }}*0.5*(v(outp)-v(outn))
rdmlaw dmlaw dmheld 1T
cdmlaw dmheld 0 1
{% endmacro %}

{% macro input_paths() %}
* OTA inputs: each Cs/Cf node to the servo's level through an inductor that
* is open far below 1 Hz. The off reset switches leak picoamperes, which
* through 1 TOhm lifted the OTA inputs 276 mV at ff_cold.
bservop servop 0 v = v(vcmi) + v(dmheld)
bservon servon 0 v = v(vcmi) - v(dmheld)
lservop xinp servop {{ dc_path }}
lservon xinn servon {{ dc_path }}
{% endmacro %}

{% macro static_figures(suffix='') %}
let out_cm_err_mv{{ suffix }} = (0.5*(v(outp)+v(outn)) - v(vocm))*1e3
let out_diff_mv{{ suffix }} = (v(outp)-v(outn))*1e3
let preset{{ suffix }} = v(preset)
echo "out_cm_err_mv{{ suffix }} = $&out_cm_err_mv{{ suffix }}"
echo "out_diff_mv{{ suffix }} = $&out_diff_mv{{ suffix }}"
echo "preset{{ suffix }} = $&preset{{ suffix }}"
{% endmacro %}
