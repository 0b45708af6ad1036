{#- Supplies, references and one readout slot for the transient benches of cds_amp -#}
{% macro supplies(s) %}
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
vocm vocm 0 {vdd*{{ s.vocm_fraction }}}
vcmi vcmi 0 {{ s.vcmi }}
{% endmacro %}

{% macro slot(s, slots=1, phi2=None) %}
* The reference is gated with en, as the readout controller gates it.
iref vdd ibias pulse(0 {{ s.ibias }} {{ (s.en_rise)|ns }} {{ (s.edge)|ns }} {{ (s.edge)|ns }} 1 2)
ven en 0 pwl(0 0 {{ (s.en_rise)|ns }} 0 {{ (s.en_rise + s.edge)|ns }} {vdd})
vphi1e phi1e 0 pwl(0 0{% for t in s.phases(slots, phi2) %} {{ (t.phi1_rise)|ns }} 0 {{ (t.phi1_rise + s.edge)|ns }} {vdd} {{ (t.phi1e_fall)|ns }} {vdd} {{ (t.phi1e_fall + s.edge)|ns }} 0{% endfor %})
vphi1 phi1 0 pwl(0 0{% for t in s.phases(slots, phi2) %} {{ (t.phi1_rise)|ns }} 0 {{ (t.phi1_rise + s.edge)|ns }} {vdd} {{ (t.phi1_fall)|ns }} {vdd} {{ (t.phi1_fall + s.edge)|ns }} 0{% endfor %})
vphi2 phi2 0 pwl(0 0{% for t in s.phases(slots, phi2) %} {{ (t.phi2_rise)|ns }} 0 {{ (t.phi2_rise + s.edge)|ns }} {vdd} {{ (t.phi2_fall)|ns }} {vdd} {{ (t.phi2_fall + s.edge)|ns }} 0{% endfor %})
{% endmacro %}

{% macro dut(s) %}
xdut vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en vdd vss cds_amp
cloadp outp 0 {{ s.load }}
cloadn outn 0 {{ s.load }}
{% endmacro %}
