// Goatrim injector: C_inj from a plate that inj switches between tap_lo and tap_hi.
`include "disciplines.vams"

module goatrim_inj(inj, tap_hi, tap_lo, in, vdd);
  inout inj, tap_hi, tap_lo, in, vdd;
  electrical inj, tap_hi, tap_lo, in, vdd;
  electrical p;   // the plate

  parameter real cinj = 2.15e-15 from (0:inf);   // F, as built (the injector's actual capacitance)
  parameter real tsw  = 2e-9     from (0:inf);   // s, the plate's switching time

  analog begin
    I(p) <+ ddt(tsw * V(p)) + V(p) - V(tap_lo) - (V(tap_hi) - V(tap_lo)) * V(inj) / max(V(vdd), 0.1);
    I(in) <+ cinj * ddt(V(in) - V(p));
  end
endmodule
