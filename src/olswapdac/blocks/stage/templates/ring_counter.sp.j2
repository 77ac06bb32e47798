{% import 'devices.j2' as d %}
* 4-phase ring counter of static CMOS (3.3 V devices) and the switch-gate drivers.
* Self-correcting one-hot: D0 = NOR(Q0,Q1,Q2,rst), Dk = Q(k-1) AND NOT rst. From any state, and from
* the reset, exactly one phase is high after at most four clocks.
* Drivers: a skewed inverter (weak pull-up) then a strong one: a gate rises at once and falls a few ns
* late, so each element always has a closed switch (make before break).
.subckt {{ cell }}_inv a y vdd vss
{{ d.pmos('P', 'y', 'a', 'vdd', 'vdd', logic_p, cdl) }}
{{ d.nmos('N', 'y', 'a', 'vss', 'vss', logic_n, cdl) }}
.ends {{ cell }}_inv
.subckt {{ cell }}_tg a b n p vdd vss
{{ d.nmos('N', 'a', 'n', 'b', 'vss', logic_n, cdl) }}
{{ d.pmos('P', 'a', 'p', 'b', 'vdd', logic_p, cdl) }}
.ends {{ cell }}_tg
.subckt {{ cell }}_nor2 a b y vdd vss
{{ d.pmos('PA', 'x', 'a', 'vdd', 'vdd', logic_p, cdl, 2) }}
{{ d.pmos('PB', 'y', 'b', 'x', 'vdd', logic_p, cdl, 2) }}
{{ d.nmos('NA', 'y', 'a', 'vss', 'vss', logic_n, cdl) }}
{{ d.nmos('NB', 'y', 'b', 'vss', 'vss', logic_n, cdl) }}
.ends {{ cell }}_nor2
.subckt {{ cell }}_nor4 a b c e y vdd vss
{{ d.pmos('PA', 'x1', 'a', 'vdd', 'vdd', logic_p, cdl, 4) }}
{{ d.pmos('PB', 'x2', 'b', 'x1', 'vdd', logic_p, cdl, 4) }}
{{ d.pmos('PC', 'x3', 'c', 'x2', 'vdd', logic_p, cdl, 4) }}
{{ d.pmos('PE', 'y', 'e', 'x3', 'vdd', logic_p, cdl, 4) }}
{{ d.nmos('NA', 'y', 'a', 'vss', 'vss', logic_n, cdl) }}
{{ d.nmos('NB', 'y', 'b', 'vss', 'vss', logic_n, cdl) }}
{{ d.nmos('NC', 'y', 'c', 'vss', 'vss', logic_n, cdl) }}
{{ d.nmos('NE', 'y', 'e', 'vss', 'vss', logic_n, cdl) }}
.ends {{ cell }}_nor4
* positive-edge master-slave flip-flop; qb is the slave storage node (= not q)
.subckt {{ cell }}_dff dd ck ckb q qb vdd vss
Xt1 dd m ckb ck vdd vss {{ cell }}_tg
Xi1 m mb vdd vss {{ cell }}_inv
Xi2 mb mf vdd vss {{ cell }}_inv
Xt2 mf m ck ckb vdd vss {{ cell }}_tg
Xt3 mb qb ck ckb vdd vss {{ cell }}_tg
Xi3 qb q vdd vss {{ cell }}_inv
Xi4 q sf vdd vss {{ cell }}_inv
Xt4 sf qb ckb ck vdd vss {{ cell }}_tg
.ends {{ cell }}_dff
.subckt {{ cell }}_driver a y vdd vss
{{ d.pmos('PS', 'n', 'a', 'vdd', 'vdd', skew_p, cdl) }}
{{ d.nmos('NS', 'n', 'a', 'vss', 'vss', skew_n, cdl) }}
{{ d.pmos('PD', 'y', 'n', 'vdd', 'vdd', drv_p, cdl) }}
{{ d.nmos('ND', 'y', 'n', 'vss', 'vss', drv_n, cdl) }}
.ends {{ cell }}_driver
.subckt {{ cell }}_ring_counter clk rst g0 g1 g2 g3 vdd vss
Xc1 clk ckb vdd vss {{ cell }}_inv
Xc2 ckb ck vdd vss {{ cell }}_inv
Xn0 q0 q1 q2 rst d0 vdd vss {{ cell }}_nor4
Xf0 d0 ck ckb q0 qb0 vdd vss {{ cell }}_dff
{% for k in range(1, 4) %}
Xn{{ k }} qb{{ k - 1 }} rst d{{ k }} vdd vss {{ cell }}_nor2
Xf{{ k }} d{{ k }} ck ckb q{{ k }} qb{{ k }} vdd vss {{ cell }}_dff
{% endfor %}
{% for k in range(4) %}
Xd{{ k }} q{{ k }} g{{ k }} vdd vss {{ cell }}_driver
{% endfor %}
.ends {{ cell }}_ring_counter
