// Behavioural model of the channel at the discriminator, for the logic bench. Each falling edge of
// inj (the plate's step to tap_lo: electrons) is a test charge q_e, and lat_ns later disc gives one
// pulse if q_e + n > thr, where
//   thr(trim, half) = offset_e + sum(step_e[c], c = 17..trim) - sum(step_e[c], c = trim+1..16)
//                     + half * half_e
// and n is a Gaussian decision noise of sigma_e rms, one draw a test charge, from seed. The pulse
// width is W0_NS + W_NS_E * (q_e + n - thr), at most W_MAX_NS. A threshold below zero holds disc
// high (the resting baseline is past it). A rising edge of inj (holes) never fires.
`timescale 1ns / 1ps
module disc_model #(
    parameter real W0_NS = 4.0,       // pulse width at zero overdrive
    parameter real W_NS_E = 0.5,      // width per electron of overdrive
    parameter real W_MAX_NS = 120.0
) (
    input  logic        inj,
    input  logic [4:0]  trim,
    input  logic        half,
    input  int unsigned seed,          // a new value restarts the noise at the next test charge
    input  real         q_e,           // test charge, e-
    input  real         offset_e,      // thr(16, 0), e-
    input  real         step_e [32],   // step_e[c] = thr(c, 0) - thr(c - 1, 0); step_e[0] unused
    input  real         half_e,        // thr(c, 1) - thr(c, 0)
    input  real         sigma_e,       // decision noise, e- rms
    input  real         lat_ns,        // plate fall to disc's rising edge
    output logic        disc,
    output logic        fired,         // the last test charge's decision
    output real         noise_e        // its noise draw
);
  localparam real PI = 3.14159265358979;

  // thr(trim, half)
  function automatic real thr_e(input logic [4:0] c, input logic h, input real off,
                                input real st [32], input real hs);
    real t = off;
    for (int k = 17; k <= 31; k++) if (k <= int'(c)) t += st[k];
    for (int k = 1; k <= 16; k++) if (k > int'(c)) t -= st[k];
    return t + (h ? hs : 0.0);
  endfunction

  // n: xorshift32 uniforms, Box-Muller; the state restarts from a spread copy of seed
  function automatic int unsigned xorshift(input int unsigned x);
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction
  function automatic real unit(input int unsigned x);   // (0, 1]
    return (real'(x) + 1.0) / 4294967296.0;
  endfunction
  int unsigned rng, rng_seed;
  bit seeded = 1'b0;

  real thr;
  always_comb thr = thr_e(trim, half, offset_e, step_e, half_e);

  logic pulse = 1'b0;
  initial begin
    fired = 1'b0;
    noise_e = 0.0;
  end
  always @(negedge inj) begin
    real u1, u2, over;
    if (!seeded || seed != rng_seed) begin
      rng = seed * 32'h9E37_79B9 + 32'h7F4A_7C15;
      if (rng == 0) rng = 1;
      repeat (4) rng = xorshift(rng);
      rng_seed = seed;
      seeded = 1'b1;
    end
    rng = xorshift(rng);
    u1 = unit(rng);
    rng = xorshift(rng);
    u2 = unit(rng);
    noise_e = sigma_e * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    over = q_e + noise_e - thr;
    fired = (over > 0.0);
    if (fired) fork
      begin
        automatic real w = (W0_NS + W_NS_E * over < W_MAX_NS) ? W0_NS + W_NS_E * over : W_MAX_NS;
        #(lat_ns) pulse = 1'b1;
        #(w) pulse = 1'b0;
      end
    join_none
  end

  assign disc = pulse | (thr < 0.0);
endmodule
