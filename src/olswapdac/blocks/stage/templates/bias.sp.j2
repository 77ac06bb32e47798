{% import 'devices.j2' as d %}
* Cascode gate bias: rppd from VDD into a replica cascode on a diode; the element drains sit near
* the diode's Vgs (~1.2 V), tracking the threshold over corners.
.subckt {{ cell }}_bias vcas vdd vss
{{ d.rppd('RB', 'vdd', 'vcas', 'vss', bias_r, cdl) }}
{{ d.nmos('MBC', 'vcas', 'vcas', 'nb', 'vss', bias_cas, cdl) }}
{{ d.nmos('MBD', 'nb', 'nb', 'vss', 'vss', bias_dio, cdl) }}
.ends {{ cell }}_bias
