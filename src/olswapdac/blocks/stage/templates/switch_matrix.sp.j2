{% import 'devices.j2' as d %}
* Per-element cascodes (the element current does not see which slot it feeds), then 16 NMOS
* switches: element k -> slot (k+p) mod 4 while phase gate g<p> is high.
.subckt {{ cell }}_switch_matrix d0 d1 d2 d3 slot0 slot1 slot2 slot3 g0 g1 g2 g3 vcas vss
{% for k in range(4) %}
{{ d.nmos('MC%d' % k, 'c%d' % k, 'vcas', 'd%d' % k, 'vss', cas, cdl) }}
{% endfor %}
{% for k in range(4) %}
{% for p in range(4) %}
{{ d.nmos('MS%d%d' % (k, p), 'slot%d' % ((k + p) % 4), 'g%d' % p, 'c%d' % k, 'vss', sw, cdl) }}
{% endfor %}
{% endfor %}
.ends {{ cell }}_switch_matrix
