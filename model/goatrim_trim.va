// Goatrim trim as a code-dependent offset of V1: each code's measured rest, and half's step.
`include "disciplines.vams"

`define MIX(b, lo, hi) ((lo) + (b) * ((hi) - (lo)))

module goatrim_trim(trim4, trim3, trim2, trim1, trim0, half, ofs, vdd);
  inout trim4, trim3, trim2, trim1, trim0, half, ofs, vdd;
  electrical trim4, trim3, trim2, trim1, trim0, half, ofs, vdd;

  parameter real v0 = 0, v1 = 0, v2 = 0, v3 = 0, v4 = 0, v5 = 0, v6 = 0, v7 = 0;
  parameter real v8 = 0, v9 = 0, v10 = 0, v11 = 0, v12 = 0, v13 = 0, v14 = 0, v15 = 0;
  parameter real v16 = 0, v17 = 0, v18 = 0, v19 = 0, v20 = 0, v21 = 0, v22 = 0, v23 = 0;
  parameter real v24 = 0, v25 = 0, v26 = 0, v27 = 0, v28 = 0, v29 = 0, v30 = 0, v31 = 0;
  parameter real vhalf = 0;   // V, half's step

  real rail, b0, b1, b2, b3, b4, bh;
  real a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15;
  real c0, c1, c2, c3, c4, c5, c6, c7, e0, e1, e2, e3, f0, f1;

  analog begin
    // pins as fractions of vdd (kept from zero for the first Newton iteration)
    rail = max(V(vdd), 0.1);
    b0 = V(trim0) / rail; b1 = V(trim1) / rail; b2 = V(trim2) / rail;
    b3 = V(trim3) / rail; b4 = V(trim4) / rail; bh = V(half) / rail;
    // the table, interpolated bit by bit between codes (pin edges); bit 0
    a0 = `MIX(b0, v0, v1);   a1 = `MIX(b0, v2, v3);   a2 = `MIX(b0, v4, v5);   a3 = `MIX(b0, v6, v7);
    a4 = `MIX(b0, v8, v9);   a5 = `MIX(b0, v10, v11); a6 = `MIX(b0, v12, v13); a7 = `MIX(b0, v14, v15);
    a8 = `MIX(b0, v16, v17); a9 = `MIX(b0, v18, v19); a10 = `MIX(b0, v20, v21); a11 = `MIX(b0, v22, v23);
    a12 = `MIX(b0, v24, v25); a13 = `MIX(b0, v26, v27); a14 = `MIX(b0, v28, v29); a15 = `MIX(b0, v30, v31);
    // bit 1
    c0 = `MIX(b1, a0, a1);   c1 = `MIX(b1, a2, a3);   c2 = `MIX(b1, a4, a5);   c3 = `MIX(b1, a6, a7);
    c4 = `MIX(b1, a8, a9);   c5 = `MIX(b1, a10, a11); c6 = `MIX(b1, a12, a13); c7 = `MIX(b1, a14, a15);
    // bits 2, 3, 4
    e0 = `MIX(b2, c0, c1);   e1 = `MIX(b2, c2, c3);   e2 = `MIX(b2, c4, c5);   e3 = `MIX(b2, c6, c7);
    f0 = `MIX(b3, e0, e1);   f1 = `MIX(b3, e2, e3);
    V(ofs) <+ `MIX(b4, f0, f1) + bh * vhalf;
  end
endmodule
