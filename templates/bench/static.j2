{#- Static states of cds_amp_probe for the small-signal benches -#}
{% set levels = {"preset": {"preset": 1, "phi1": 1},
                 "phi1":   {"preset": 0, "phi1": 1},
                 "phi2":   {"preset": 0, "phi1": 0}} %}

{% macro supplies(s) %}
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
vocm vocm 0 {vdd*{{ s.vocm_fraction }}}
vcmi vcmi 0 {{ s.vcmi }}
iref vdd ibias {{ s.ibias }}
ven en 0 {vdd}
{% endmacro %}

{% macro phases(state) %}
* Static phases of the {{ state }} state. The preset state holds phi1 and
* phi1e high as well, because with every phase low the Cs input plates would
* float with no DC level. Its common-mode loop is still the wake's: the reset
* switches hold the OTA inputs at vcmi either way, Cr is off the loop in
* phi1, and the output short only joins the two outputs, which the preset
* ties together anyway.
.param preset={{ levels[state].preset }} phi1={{ levels[state].phi1 }}
vphi1 phi1 0 {vdd*phi1}
vphi1e phi1e 0 {vdd*phi1}
vphi2 phi2 0 {vdd*(1-phi1)}
vpreset preset 0 {vdd*preset}
{% endmacro %}

{% macro state(name) %}
alterparam preset = {{ levels[name].preset }}
alterparam phi1 = {{ levels[name].phi1 }}
reset
{% endmacro %}

{% macro dut(s) %}
xdut vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en xinp xinn ginp ginn xcmc gcmc youtp youtn xpreset preset vdd vss cds_amp_probe
cloadp outp 0 {{ s.load }}
cloadn outn 0 {{ s.load }}
{% endmacro %}

{% macro common_mode_cut() %}
vcmcut xcmc gcmc 0
{% endmacro %}

{% macro output_cut() %}
voutcutp outp youtp 0
voutcutn outn youtn 0
{% endmacro %}

{% macro common_mode_path() %}
* cmc: the charge balance of Cc and Cr holds cmc - vbias at the output
* common-mode error, and in the preset state the switches tie cmc to the
* outputs. The off switches on cmc leak about 0.5 pA at tt, which would
* swamp a 1 TOhm path, so the path is 10 MOhm; with the capacitance on cmc
* its pole stays far below the common-mode crossover. An inductor here let
* Newton iteration settle with both outputs at vss.
bcmlaw cmlaw 0 v = 0.5*(v(outp)+v(outn)) + (1-{preset})*(v(xdut.vbias)-v(vocm))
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

{% macro static_figures(suffix='', preset=False) %}
{% if preset %}
let out_cm_v{{ suffix }} = 0.5*(v(outp)+v(outn))
{% else %}
let out_cm_err_mv{{ suffix }} = (0.5*(v(outp)+v(outn)) - v(vocm))*1e3
{% endif %}
let out_diff_mv{{ suffix }} = (v(outp)-v(outn))*1e3
let preset{{ suffix }} = v(preset)
let supply_v{{ suffix }} = v(vdd)
{% if preset %}
echo "out_cm_v{{ suffix }} = $&out_cm_v{{ suffix }}"
{% else %}
echo "out_cm_err_mv{{ suffix }} = $&out_cm_err_mv{{ suffix }}"
{% endif %}
echo "out_diff_mv{{ suffix }} = $&out_diff_mv{{ suffix }}"
echo "preset{{ suffix }} = $&preset{{ suffix }}"
echo "supply_v{{ suffix }} = $&supply_v{{ suffix }}"
{% endmacro %}
