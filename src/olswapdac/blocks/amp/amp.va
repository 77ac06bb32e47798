// Behavioural model of the olswapdac class-AB I-to-V amplifier (amp_classab), same pins.
// Two-stage Miller macromodel: a tanh-limited NMOS input pair on a tail node (slew = itail/cc) into the
// high-impedance node y (r1, the PMOS output gate, cy), half of it directly (M2) and half through the
// PMOS load mirror's pole (node m: gm3 || cm); node x (the NMOS output gate, cx) is tied to y by the
// floating class-AB pair (MAN gm on x, MAP gm on y, its current change at most iab); Miller cc/2 through rz from each of x and y to
// out; output transconductances gmn (from x) and gmp (from y), tanh-limited to +-imax, with ro; the
// feedback network rf || cf from out to fb.
// Parameters come from the transistor circuit's own operating point (olswapdac.blocks.amp.verilog_a_model).
`include "disciplines.vams"
`include "constants.vams"

module amp_classab_va(inn, fb, inp, out, vdd, vss, iref);
  inout inn, fb, inp, out, vdd, vss, iref;
  electrical inn, fb, inp, out, vdd, vss, iref, x, y, z1, z2, m, t;

  parameter real gm1 = 1.3e-3 from (0:inf);     // input pair transconductance (one device)
  parameter real itail = 300e-6 from (0:inf);   // tail current (slew limit)
  parameter real gm3 = 0.5e-3 from (0:inf);     // load mirror: effective (degenerated) gm of M3
  parameter real cm = 2.4e-12 from (0:inf);     // load mirror: capacitance of the M3/M4 gate node
  parameter real r1 = 1e6 from (0:inf);         // resistance at the first-stage output (y)
  parameter real cx = 0.3e-12 from (0:inf);     // capacitance at x (NMOS output gate)
  parameter real cy = 0.7e-12 from (0:inf);     // capacitance at y (PMOS output gate)
  parameter real gman = 0.2e-3 from (0:inf);    // floating pair: gm of MAN (source on x, drain on y)
  parameter real gmap = 0.1e-3 from (0:inf);    // floating pair: gm of MAP (source on y, drain on x)
  parameter real iab = 40e-6 from (0:inf);      // class-AB branch current (MIP): the most the pair can move from x to y
  parameter real cgdn = 0.1e-12 from [0:inf);   // gate-drain capacitance of the NMOS output (x to out)
  parameter real cgdp = 0.1e-12 from [0:inf);   // gate-drain capacitance of the PMOS output (y to out)
  parameter real cc = 3.6e-12 from (0:inf);     // Miller capacitance (sum of both halves)
  parameter real rz = 2250 from [0:inf);        // nulling resistance (each half)
  parameter real gmn = 8e-3 from (0:inf);       // NMOS output transconductance
  parameter real gmp = 10e-3 from (0:inf);      // PMOS output transconductance
  parameter real imax = 3e-3 from (0:inf);      // output current limit
  parameter real ro = 5e3 from (0:inf);         // output resistance
  parameter real cin = 0.3e-12 from [0:inf);    // input gate capacitance at inn to ground (cgg - cgs)
  parameter real cgs = 1.4e-12 from [0:inf);    // gate-source capacitance of each input device (to node t)
  parameter real ct = 0.8e-12 from [0:inf);     // capacitance of the tail node t (source junctions, M5 drain)
  parameter real rf = 1.5e3 from (0:inf);       // feedback resistor
  parameter real cf = 6e-12 from [0:inf);       // feedback capacitor
  parameter real iq = 1.1e-3 from [0:inf);      // quiescent supply current
  parameter real rref = 60e3 from (0:inf);      // iref pin: diode-like load of the reference current

  real vmid, i1, i2, ixy;

  analog begin
    vmid = 0.5 * V(vdd, vss);
    // first stage: NMOS pair on the tail node t (fixed tail current: the pair's current change charges
    // ct); M1's change goes through the PMOS load mirror (node m: its gate drive) into y, M2 draws from y.
    // inn up drives y up (y is the PMOS output gate: out goes down). Voltages are increments.
    i1 = 0.5 * itail * tanh(2 * gm1 * V(inn, t) / itail);
    i2 = 0.5 * itail * tanh(2 * gm1 * V(inp, t) / itail);
    I(t, vss) <+ ct * ddt(V(t, vss)) - (i1 + i2);
    I(inn, t) <+ cgs * ddt(V(inn, t));
    I(inp, t) <+ cgs * ddt(V(inp, t));
    I(vss, m) <+ i1;
    I(m, vss) <+ gm3 * V(m, vss) + cm * ddt(V(m, vss));
    I(vss, y) <+ gm3 * V(m, vss);
    I(y, vss) <+ i2;
    I(y, vss) <+ V(y, vss) / r1;
    I(x, vss) <+ cx * ddt(V(x, vss));
    // floating pair with fixed gates: MAN carries -gman*v(x), MAP gmap*v(y), both from y into x; the
    // change of that current is a current from x to y, which cannot exceed the branch current (pair off)
    ixy = gman * V(x, vss) - gmap * V(y, vss);
    if (ixy > 0)
      ixy = iab * tanh(ixy / iab);
    I(x, y) <+ ixy;
    I(y, vss) <+ cy * ddt(V(y, vss));
    // Miller compensation, one half on each output gate
    I(x, z1) <+ 0.5 * cc * ddt(V(x, z1));
    I(z1, out) <+ V(z1, out) / rz;
    I(y, z2) <+ 0.5 * cc * ddt(V(y, z2));
    I(z2, out) <+ V(z2, out) / rz;
    I(x, out) <+ cgdn * ddt(V(x, out));
    I(y, out) <+ cgdp * ddt(V(y, out));
    // output stage
    I(out, vss) <+ imax * tanh((gmn * V(x, vss) + gmp * V(y, vss)) / imax) + (V(out, vss) - vmid) / ro;
    // input gate, feedback network, supply and reference
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(out, fb) <+ V(out, fb) / rf + cf * ddt(V(out, fb));
    I(vdd, vss) <+ iq;
    I(iref, vss) <+ V(iref, vss) / rref;
  end
endmodule
