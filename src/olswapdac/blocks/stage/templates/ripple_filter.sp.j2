{% import 'devices.j2' as d %}
* Ripple filter of one output: second-order RC ladder slot -R1- x -R2- out, C1 at the slot, C2 at x.
* Same DC drop as one R; C1 with R1 integrates the fast charge dipole of an interchange before it
* reaches C2, so the glitch at the output shrinks by ~skew/tau1. m_r: parallel R (2I output), m_c*: cells.
{% for name, m_r, m_c1, m_c2 in filters %}
.subckt {{ cell }}_filter_{{ name }} slot out vss
{{ d.rppd('RF1', 'slot', 'x', 'vss', rf, cdl, m_r) }}
{{ d.rppd('RF2', 'x', 'out', 'vss', rf, cdl, m_r) }}
{{ d.cmim('CF1', 'slot', 'vss', cf_unit, cdl, m_c1) }}
{{ d.cmim('CF2', 'x', 'vss', cf_unit, cdl, m_c2) }}
.ends {{ cell }}_filter_{{ name }}
{% endfor %}
