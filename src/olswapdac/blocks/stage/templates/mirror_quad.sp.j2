{% import 'devices.j2' as d %}
* Degenerated mirror quad: the 4I input diode (4x W/L, R/4) and four unit elements sinking ~I each.
* d0..d3: element drains; iin: 4I input (diode node = common gate).
.subckt {{ cell }}_mirror_quad iin d0 d1 d2 d3 vss
{{ d.nmos('MREF', 'iin', 'iin', 'sref', 'vss', ref, cdl) }}
{{ d.rppd('RREF', 'sref', 'vss', 'vss', ref_r, cdl) }}
{% for k in range(4) %}
{{ d.nmos('ME%d' % k, 'd%d' % k, 'iin', 's%d' % k, 'vss', el[k], cdl) }}
{{ d.rppd('RE%d' % k, 's%d' % k, 'vss', 'vss', el_r, cdl) }}
{% endfor %}
.ends {{ cell }}_mirror_quad
