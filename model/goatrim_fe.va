// Goatrim preamplifier and shaper as a filter: charge drawn out of `in` to sh_out.
`include "disciplines.vams"

module goatrim_fe(in, sh_out);
  inout in, sh_out;
  electrical in, sh_out;
  electrical a0, m1, mb, ms, p1, p2;   // states, scaled to volts at sh_out by the gain

  parameter real vin      = 0.25     from (0:inf);   // V, the input node at rest (virtual ground)
  parameter real rin      = 1e3      from (0:inf);   // ohm, input resistance of the virtual ground
  parameter real gain     = 1.8e15   from (0:inf);   // V/C, shaped output per charge
  parameter real tau0     = 40e-9    from (0:inf);   // s, preamplifier rise
  parameter real tau1     = 40e-9    from (0:inf);   // s, differentiator (CR)
  parameter real tau2     = 40e-9    from (0:inf);   // s, integrator (RC), twice
  parameter real beta     = 0.0;                     // the shaper's undershoot: t/tau1 term of the CR
  parameter real rhos     = 0.0;                     // pole-zero residue, share of the step
  parameter real taus     = 5e-6     from (0:inf);   // s, its time constant
  parameter real baseline = 0.3;                     // V, sh_out at rest with ileak
  parameter real ileak    = 10e-12;                  // A, the input current at which baseline holds

  real isig, d, dc;

  analog begin
    // electrons leaving `in`: current drawn from the virtual ground
    I(in) <+ (V(in) - vin) / rin;
    isig = (vin - V(in)) / rin;
    // preamplifier: charge with its rise, scaled by gain x tau1
    I(a0) <+ ddt(tau0 * V(a0)) + V(a0) - gain * tau1 * isig;
    // differentiator: the step's decay e^(-t/tau1) (1 - beta t/tau1), and the residue e^(-t/taus)
    I(m1) <+ ddt(tau1 * V(m1)) + V(m1) - V(a0);
    I(mb) <+ ddt(tau1 * V(mb)) + V(mb) - V(m1);
    I(ms) <+ ddt(taus * V(ms)) + V(ms) - V(a0) * taus / tau1;
    d = (1 - rhos) * (V(m1) - beta * V(mb)) + rhos * V(ms);
    // integrator, two poles
    I(p1) <+ ddt(tau2 * V(p1)) + V(p1) - d;
    I(p2) <+ ddt(tau2 * V(p2)) + V(p2) - V(p1);
    // electrons pull sh_out down from its baseline; the leakage's own shift taken out
    dc = gain * tau1 * ileak * ((1 - rhos) * (1 - beta) + rhos * taus / tau1);
    V(sh_out) <+ baseline + dc - V(p2);
  end
endmodule
