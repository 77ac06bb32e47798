* olswapdac divider stage (MSB): mirror quad, cascodes + switch matrix, ring counter, ripple filters, bias.
* Pins: iin (4I in), o2 (2I = slots 0+1), o1a (slot 2), o1b (slot 3), clk, rst, vdd, vss.
{% include 'mirror_quad.sp.j2' %}
{% include 'switch_matrix.sp.j2' %}
{% include 'ring_counter.sp.j2' %}
{% include 'ripple_filter.sp.j2' %}
{% include 'bias.sp.j2' %}
.subckt {{ cell }} iin o2 o1a o1b clk rst vdd vss
Xq iin d0 d1 d2 d3 vss {{ cell }}_mirror_quad
Xb vcas vdd vss {{ cell }}_bias
Xs d0 d1 d2 d3 n2 n2 n1a n1b g0 g1 g2 g3 vcas vss {{ cell }}_switch_matrix
Xr clk rst g0 g1 g2 g3 vdd vss {{ cell }}_ring_counter
Xf2 n2 o2 vss {{ cell }}_filter_o2
Xfa n1a o1a vss {{ cell }}_filter_o1a
Xfb n1b o1b vss {{ cell }}_filter_o1b
.ends {{ cell }}
