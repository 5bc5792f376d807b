// Goatrim discriminator: band-limited first stage to V1, then a smooth decision with hysteresis.
`include "disciplines.vams"

module goatrim_disc(sh_out, ofs, disc, vdd);
  inout sh_out, ofs, disc, vdd;
  electrical sh_out, ofs, disc, vdd;
  electrical v0, v1, z, o;   // first-stage state, V1, decision state (-1..1), output (0..1)

  parameter real shrest = 0.3      ;                  // V, sh_out at rest (where ofs was measured)
  parameter real a1     = 3.4      from (0:inf);      // V1 per volt of sh_out below shrest
  parameter real vs1    = 0.3      from (0:inf);      // V, the first stage's input range
  parameter real taud   = 70e-9    from (0:inf);      // s, first-stage band limit
  parameter real taud2  = 5e-9     from (0:inf);      // s, its second pole
  parameter real v1up   = 0.02     ;                  // V, V1 where a slow rise trips the disc
  parameter real hyst   = 0.007    from [0:inf);      // V, trip lowered by this once disc is high
  parameter real vz     = 0.018    from (0:inf);      // V, decision input range
  parameter real tauz   = 80e-9    from (0:inf);      // s, decision band limit
  parameter real zw     = 0.02     from (0:inf);      // decision output range
  parameter real tauo   = 1e-9     from (0:inf);      // s, output edge

  real d;

  analog begin
    // V1: the code's rest (ofs) plus the pair's gain on sh_out's fall, band-limited
    I(v0) <+ ddt(taud * V(v0)) + V(v0) - V(ofs) - a1 * vs1 * tanh((shrest - V(sh_out)) / vs1);
    I(v1) <+ ddt(taud2 * V(v1)) + V(v1) - V(v0);
    // decision: smooth gain around the trip, which hysteresis lowers while disc is high
    d = 0.5 * (1 + tanh(V(z) / zw));
    I(z) <+ ddt(tauz * V(z)) + V(z) - tanh((V(v1) - v1up + hyst * d) / vz);
    I(o) <+ ddt(tauo * V(o)) + V(o) - d;
    V(disc) <+ V(vdd) * V(o);
  end
endmodule
