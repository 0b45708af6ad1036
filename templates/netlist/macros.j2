{#- transmission gate: nfet and pfet between a and b -#}
{% macro tg(name, a, b, on, off, n, p) -%}
X{{ name }}N {{ a }} {{ on }} {{ b }} vss {{ fet(n) }}
X{{ name }}P {{ a }} {{ off }} {{ b }} vdd {{ fet(p) }}
{%- endmacro %}
{#- inverter -#}
{% macro inverter(name, input, output, n, p) -%}
X{{ name }}N {{ output }} {{ input }} vss vss {{ fet(n) }}
X{{ name }}P {{ output }} {{ input }} vdd vdd {{ fet(p) }}
{%- endmacro %}
{#- two-input NOR -#}
{% macro nor(name, a, b, output, n, p) -%}
X{{ name }}NA {{ output }} {{ a }} vss vss {{ fet(n) }}
X{{ name }}NB {{ output }} {{ b }} vss vss {{ fet(n) }}
X{{ name }}PA {{ name|lower }}_mid {{ a }} vdd vdd {{ fet(p) }}
X{{ name }}PB {{ output }} {{ b }} {{ name|lower }}_mid vdd {{ fet(p) }}
{%- endmacro %}
