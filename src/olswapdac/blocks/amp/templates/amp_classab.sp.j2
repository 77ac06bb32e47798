{#- Two-stage Miller I-to-V amplifier with floating class-AB output. Sizes come from sizing.devices().
    cdl=True emits CDL primitives for LVS (M/R/C cards), otherwise X-calls of the kit subcircuits. -#}
{% macro instance(d, cdl=False) -%}
{% set w = "%.4gu" % (d.w * 1e6) %}{% set l = "%.4gu" % (d.l * 1e6) %}
{% if d.kind in ("nmos", "pmos") %}
{% if cdl %}M{{ d.name }} {{ d.nodes|join(" ") }} {{ d.model }} W={{ w }} L={{ l }} ng={{ d.ng }} m={{ d.m }}
{% else %}X{{ d.name }} {{ d.nodes|join(" ") }} {{ d.model }} w={{ w }} l={{ l }} ng={{ d.ng }} m={{ d.m }}
{% endif %}
{% elif d.kind == "rppd" %}
{% if cdl %}R{{ d.name }} {{ d.nodes|join(" ") }} rppd w={{ w }} l={{ l }} m={{ d.m }}
{% else %}X{{ d.name }} {{ d.nodes|join(" ") }} rppd w={{ w }} l={{ l }} b=0 m={{ d.m }}
{% endif %}
{% else %}
{% if cdl %}C{{ d.name }} {{ d.nodes|join(" ") }} cap_cmim w={{ w }} l={{ l }} m={{ d.m }}
{% else %}X{{ d.name }} {{ d.nodes|join(" ") }} cap_cmim w={{ w }} l={{ l }} m={{ d.m }}
{% endif %}
{% endif %}
{%- endmacro %}
* amp_classab: pins inn (input gate) fb (feedback resistor end; inn and fb tie to the DAC output) inp (reference VREF) out vdd vss iref (10 uA in)
.subckt amp_classab inn fb inp out vdd vss iref
{% for d in devices %}
{{ instance(d, cdl|default(false)) }}
{%- endfor %}
.ends amp_classab
