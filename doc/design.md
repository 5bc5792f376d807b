# Goatrim: design notes

What the channel is built to, where it departs from the plan (Goatrim: architecture and budgets)
and why. Ports and conventions below are binding between the leaves; sizes and figures are in the
schematics and in the benches' output.

## Conventions every leaf keeps

- Supplies: every leaf's first two ports are `vdd vss`. vdd is 1.08 to 1.32 V; nothing may rely on
  1.2 V. Bodies: NMOS to vss, PMOS to their source's well (vdd unless stated).
- Digital inputs of analog leaves (thr*, cal*, trim*, half, inj) are full-swing 0/vdd CMOS levels;
  a leaf that needs a complement makes it with its own inverter.
- Bias: a leaf takes its bias as currents at pins named `ib_*`. The schematic says beside each pin
  which way the current flows and how much: into the leaf (the leaf's own NMOS diode to vss; the bias
  block sources it from a PMOS mirror) or out of the leaf (the leaf's own PMOS diode from vdd; the
  bias block sinks it). Every current comes from the bench's iref (1 uA) through the bias block.
- The capacitor unit: `cap_cmim w=1.14u l=1.14u` (the kit's least MIM width), 2.13 fF at the typical
  corner (1.5 fF/um2 x 1.30 um2 + 40 aF/um x 4.56 um). C_inj is one unit; the preamplifier's Cf is
  built of the same units, so the cmim corner cancels between injector and preamplifier.
- Signal polarity, as the plan: electrons leave `in`; `in` steps down, `pa_out` steps up, `sh_out`
  steps down from its baseline vref; `disc` is high while sh_out < vref - V_th.

## How the benches measure (issue 6)

- **Injector-nominal electrons.** Every gain, threshold and trim step is given per injector-nominal
  electron, the unit of calibration and of the hit rows: Q = C_inj,nom x dV / q with C_inj,nom =
  2.1497 fF, one cap_cmim of 1.14 x 1.15 um at the typical corner (measured by a small-signal analysis
  of the kit's model; the unit is 1.15 um long because the kit's least MIM area is 1.30 um2). A
  detector charge Q_det is Q_det x C_nom / C_inj injector-nominal electrons, with C_inj as the corner
  (and the drawn wiring) makes it.
- **The actual C_inj.** The extracted injector has no inner node of the kit's capacitor to probe, so
  C_inj is measured through the preamplifier: its output step for an injection against its step for a
  detector charge of known size, each read 120 ns after its edge less the straight line through the
  300 ns before it (the output may still decay from an earlier pulse). The latency bench does it from
  an operating point at code 96 against a 1000 e- pulse; the channel bench from its own strobes at
  the 1060 e- code against its 1600 e- pulses, scaled to the calibration code (qinj_actual). This
  counts the charge that the plate couples into `in` through wiring, which the channel really gets.
- **Start-up.** The channel bench ramps vdd and iref from 0 in 2 us, so no operating point is
  solved; en rises at 2.2 us and reset is released at 6 us. The logic's outputs are scaled by the
  ramping supply (they never stand above vdd). sh_settle_us is the last time before release at which
  sh_out is more than 1 mV (about 25 e-) from its value over the 0.3 us before release.
- **Calibration codes.** A pre-run of the channel deck ramps the supply, then steps both nibbles of
  the calibration code together through 0..15 (one step every 200 ns from 3 us). tap_hi depends on
  the upper nibble alone and tap_lo on the lower, and the taps carry no DC current, so the 32
  readings give all 256 codes' steps; the step grows by one ladder unit from each code to the next, so
  the charge is monotonic in the code. The deck picks the code nearest 1000 e-, the largest at or
  below 1060 e- and the smallest at or above 940 e-.
- **The offsets bench.** goatrim_afe as in the channel deck, no other kit device, so a seed is the
  same chip in both. Everything is read at V1, the discriminator's first-stage differential output:
  one DC sweep gives the calibration code (as the channel picks it) and V1 at rest at trim 0, trim 31
  and half; a 2.1 us transient at trim 31 (the disc then doesn't switch; the trim current enters the
  loads only, so the rise does not depend on the code) gives A, the rise of V1 for the calibration
  charge after its hole pulse, within the 800 ns that the logic waits, which holds the gain, the
  band-limited first stage's pulse response (the plan's k) and the hole's tail; a DC current drawn
  out of `in`, which the pole-zero device carries across C1, moves sh_out until the disc fires (a
  0.2 nA sweep, then a 4 pA one from 0.2 nA before the crossing, outside the hysteresis), giving V1*;
  .noise at V1 gives the decision noise. A code's threshold is q_cal x (V1* - V1_rest(code)) / A.
  benches/offsets_post.py runs the search as goatrim_ctrl does, each decision with a Gaussian error of
  q_cal x noise / A from a generator seeded with the sample's seed. A code's step is its binary share
  of trim 31's: the DAC's units are separate instances of 20 um2 (0.65 % each), so a bit differs from
  its share by about 1 e- rms against some 60 e- of decision noise; the full scale, the load and half
  are the sample's own. A sample takes about 26 s at tt (its operating points and one transient).

## Departures from the plan

### vref is vdd/4, the shaper's OTA and the discriminator have PMOS input pairs
Case 2 of the second review of the plan: with vref at 0.6 V and a 1.08 V supply, a PMOS pair in strong
inversion (Vov >= 0.2 V) has 0.48 V for |Vtp| + Vov + the tail. A slow PMOS of 2/1 um at -30 C needs
0.51 V of Vsg at 1 uA (measured, ngspice, mos_ss, -30 C), so the tail collapses. vref is now a rhigh
divider of vdd to one quarter (0.27 V at 1.08 V, 0.33 V at 1.32 V): the PMOS pair then has
1.08 - 0.27 = 0.81 V for Vsg and tail at ss_cold. The shaper's OTA has its + input at vref and
a PMOS input pair for the same reason. The divider ratio does not move with the rhigh corner.

### Calibration ladder unit
I_lad = 100 nA; 256 equal rhigh units of 8 kOhm from vss upward, so one code is 0.8 mV at the typical
corner; tap_hi = 16(a+1) units and tap_lo = 16 - b units above vss for cal = 16a + b. With C_inj =
2.13 fF one code is 10.6 e-; 1000 e- is code 94 at tt with an ideal 100 nA (inject bench, tt); in the
channel, fed from the bias block, the deck picked code 96 (no mismatch) and 92 or 93 (the two samples).

### Bias currents are set by unit counts
Every bias current is a multiple of one mirror unit (1/8 um, ~50 nA), because mirrors of unequal
widths copied 40 to 60 % short at these densities (Goatrim: design failures, "Bias"). The diodes
carry a few units more than the outputs' sum would suggest, to make up for the outputs' larger
drain voltage (8 % per 0.2 V, measured at tt by hand on the bias alone).

### Threshold and trim DACs and the disc load
The threshold current enters the top of the disc's vref-side rhigh load (8 units) and the trim
current enters 7 units above vss, so one trim unit (12.5 nA) weighs 7/8 of its current: a subcircuit
can't give two port names to one node. thr_dac: unit 10 nA, 6 bits; trim_dac: unit 12.5 nA, 5 bits and
a half unit for `half`. The trim LSB came out ~40 e- at tt (28 at ss_cold, 61 at ff_hot; latency
bench), not the plan's 34; the front end's gain at sh_out is 34.5 mV/ke- at tt (noise bench), below
the plan's 40.

### The global threshold code is 12
With code 12 the untrimmed threshold at trim 16 is 1130 e- at tt, 778 at ss_cold, 1363 at ss_hot
and 1659 at ff_hot (latency bench, schematic, no mismatch). The spread comes mostly from the front
end's gain, 24.9 mV/ke- at ff_hot to 43.8 at ss_cold (noise bench), while the disc's trip at trim 16 moves
-13 to +8 % from tt's 38.1 mV (thresh bench). The front end's designer traces the gain spread to C1 being driven by
the preamplifier's output, so the differentiator follows the preamplifier's gm while the integrator
follows rhigh x cmim; no run has isolated that cause yet. Code 12 puts the calibrated trim codes of the fixed-seed samples at 24 to 26
at ss_cold and 4 to 5 at ff_hot: about 5 codes (~150 e-) from either end of the range at the two
extremes. Narrowing the gain spread would widen that margin; it is the first thing to improve.

## The channel as built (first cut)

| block | supply current in the channel at tt | main figures (schematic, no mismatch unless said) |
|---|---|---|
| bias | 1.0 uA (PMOS diode branch, divider, sourced outputs) | vref = vdd/4; outputs within 3 % of their targets at tt (an operating point of the bias alone into fixed pin voltages, run by hand; no committed bench) |
| csa | 4.8 uA | Cf two cap units; pa_out 33.7 mV/ke-; loop phase margin 82.8 to 89.2 deg |
| shaper | 1.6 uA | peaking 95.6 to 123.8 ns; gain at sh_out 24.9 to 43.8 mV/ke-; ENC 45.5 to 76.7 e- (ff_hot binds) |
| disc | 2.6 uA, over its 2.0 uA budget | tail headroom 207 mV at ss_cold; delay at 1/2 LSB over threshold 141 to 186 ns |
| thr_dac + trim_dac | 0.7 + 0.5 uA | trim LSB ratio 1.04 to 1.07 |
| cal_ladder + inj_switch | 0.1 uA (I_lad) | 0.80 mV a code at tt; plate settles in 8 to 12 ns after inj falls |
| channel | 11.3 uA; 13.1 to 13.5 uW at tt (two mismatch samples) | every locked channel row met at every corner, two fixed-seed samples each |

The supply currents come from one operating point of goatrim_afe at tt with a 0 V source in each
block's vdd (thr code 12, trim 16, no mismatch), run by hand at commit 21cb10e; there is no committed
bench for them. The other figures come from the run named in the README's table of results.

Known items of this cut, beside the open rows of the pending list:
- csa holds a 0 V source (VLB) between `in` and the input gate: the loop bench's break point, since
  Cf and the gate meet inside the cell. It is a wire to everything else; a drawn csa must keep it as
  a wire (or a probe point) for LVS.
- signoff notes that one of the thresh bench's operating points converged only through ngspice's
  transient fallback (seen in the run of the README's table). Which one, and whether it moves a
  figure, has not been looked at.
- The bias block's mirror outputs are single instances with m units, so each output gets one
  mismatch draw, not one per unit: its mismatch is not modelled unit by unit.
