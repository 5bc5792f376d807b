# Goatrim: design failures

Each design failure met while building the channel: what failed, its cause, the fix (or that it is
still open). Grouped by block; figures are from the runs named beside them.

## Bias

**Mirror outputs of unequal widths copied 40 to 60 % short.** What failed: the first bias block set
each output's current by its width against a 20/8 um diode (2/8 for 100 nA); at the typical corner a 2/8
output gave 38 nA and a 0.8/8 one 14 nA, so the preamplifier got half its current and the whole
channel drew 5.3 uA. Cause, as far as checked: at ~50 nA per um these long devices are in weak to moderate inversion,
where a width-dependent threshold shift acts exponentially on the current. Fix: every mirror device is one
unit (1/8 um) taken m times. **The units then copied 17 to 25 % high**: a unit gains ~8 % per 0.2 V of
Vds (measured at tt) and the outputs sit 0.4 to 0.7 V above the diodes. Fix: the NMOS diode has 23
units for 1 uA and the PMOS diode 9 units for 400 nA, so an output unit carries 50 nA within 3 % at tt.

## Channel bench

**Numbers lost between analyses.** The code choice (from operating points) came out empty: each
analysis makes a new plot, and vectors made with `let` live in the plot of their analysis. Fix: the
numbers are carried in shell variables (`set`).

**The code steps' operating points failed at ss_cold.** A lone operating point on the ladder can
land up to 0.2 mV off (found in the inject bench, below); a DC sweep of iref from 0 to 1 uA, tried in
its place, stopped at ss_cold with "Transient op failed, timestep too small", which voids the run.
Cause: with zero bias the high-impedance nodes (the ladder on its current source, the reset PMOS at
10 pA) leave Newton without a hold at -30 C. Fix: each code's step is read at the end of a 400 ns
transient with the code on the pins, which settles from the fallback operating point (2.6 s a code
at ss_cold, by hand).

**The actual injected charge read 7 % low.** Integrating the current through C_inj's series resistor
over the first calibration injection gave 924 e- at tt against 1002 e- from C_inj,nom x dV, with no
mismatch. Cause not pinned down; the integral of sampled output points across a 2 ns edge is the
suspect. Fix: C_inj is read from a 1 MHz small-signal analysis (the current through its 55 mOhm
resistor against the voltage across it) and multiplied by the measured step: 2.1318 fF at tt, equal
to the nominal value, and 2.326 fF at ss_cold, as the inject bench found.

**The first channel run never calibrated.** With the global threshold code 28, picked before the
DACs were final, the search ended at trim 0 (no calibration pulse fired) and hits_1060 was 0. Cause:
a threshold of ~1740 e- at trim 16 (latency bench, tt). Fix: the code was set from the latency
bench's thresholds at all four corners, and then balanced between the trim codes left at ss_cold and
ff_hot: 12 (Goatrim: design notes, "The global threshold code is 12").

**From a supply ramp the first cut's bias took tens of microseconds to settle.** What failed: with
the supply and iref ramped from 0 in 2 us (the channel bench's start since the drawn core), the channel's
supply current rose from 5.4 uA at 3 us to 8.1 uA at 12 us and 10.8 uA at 40 us, sh_out sat 17 mV
below vref when reset was released at 6 us, the power after calibration read 10.4 uW and 3 of 4
strobes at 950 e- hit (channel bench, tt, no mismatch, first-cut circuits, by hand in /tmp). An
operating point had hidden all of it. Cause: the csa's noise filters, RP (4.4 Mohm) into CP and the
gates of M2 (~1.7 pF) and RN into CN on M4's gate, settle with ~7 us time constants, and the reset's
replica node vg with them (pg 0.81 V at 5 us, 0.61 V at 20 us, 0.56 V at 40 us). Fix: in the front
end's redesign (below); the bench prints sh_out's settling time and a row holds it before release.

## Preamplifier and shaper

**The preamplifier's output stuck at 0 V at ff_hot.** What failed: the first csa (input M1 with its drain
straight on the fold node, ~0.9 V) found an operating point at ff_hot with pa_out = 0 and in = 0.11 V.
Cause: gate-drain tunnelling in M1 (16/0.5, Vdg ~0.8 V) sends about 20 pA into `in` at ff 70 C, more
than the detector's 10 pA leakage, so the reset PMOS would have had to carry current from `in` to
pa_out, which it can't with pa_out above `in`; the loop saturated low. Fix: an NMOS cascode M1C
(4/0.3, gate on the stacked diode MNC+MND) holds M1's drain at 0.24-0.32 V; M1's gate current falls
below 1 pA at every corner and the reset carries 10.1-10.3 pA.

**The reset's replica bias lost its sink at ss_cold.** What failed: with the replica PMOS at 50 nA
(0.3/20, strong inversion) the replica node vg sat at 0.03 V at ss_cold, the NMOS sink in triode.
Cause: the replica's Vsg at 50 nA plus the reference diode's used up the 1.08 V supply. Fix: 5 nA in
the replica through a 10:1 mirror (MRN/MRS), the replica wide (6/20) so that it stays in weak
inversion at 40x the reset's current density, and both the reset MF and the replica MR in their own
n-wells tied to their sources (no body effect): vg >= 0.10 V at ss_cold, 0.16 V at ss_hot.

**Bias-mirror noise set the ENC.** What failed: the first ENC was 118 e- at tt; the biggest
contributor was the 0.25 uA diode of the 16:1 PMOS mirror feeding the fold node, then the NMOS load
diode. Cause: a mirror copies its diode's noise current times its ratio (power x 256). Fix: an rhigh +
MOS-capacitor low-pass (1500 um rhigh, 10/10 gate) on both mirror gates, and capacitors on the two
cascode gates.

**The first shaper was slow, quiet in gain and loud in noise.** What failed: 10/2 um PMOS pair
(Cgg 100 fF), Cf2 9.8 fF with an 8 Mohm rhigh (its model puts ~55 fF at each end), C1 33 fF:
peaking 311 ns, 18 mV/ke- at sh_out, and the OTA's devices as loud as the input transistor. Cause:
the summing-node capacitance against a 10 fF Cf2 gave the OTA a noise gain near 20 and a slow
closed-loop pole; R1 of 2.4 Mohm loaded the preamplifier's ~0.5 Mohm closed-loop output. Fix: C1
183 fF driven directly by the preamplifier (R1 only 130 kohm), Cf2 20 fF, RF 1.2 Mohm, a 20/1 pair
and a 1/12 NMOS mirror: 104 ns peaking and 35 mV/ke- at tt, ENC 60 e-.

**The fold-node current source was as noisy as the input transistor.** What failed: M2 (4 uA, 1/4
units) sat at Vsd 0.21 V against Vdsat 0.20 V and its noise equalled M1's. Cause: too little
headroom above the fold node for a low-gm source. Fix: longer units (1/8), an rhigh degeneration
RS2 (6 um, 85 mV) with its matched copy RSD in the diode, the cascode bias diode (0.15/14) moved the
fold node to vdd - 0.35 V, and a lower pa_out baseline (MD 0.15/100) kept the output room (>= 0.29 V
fold to pa_out at every corner).

**The loop's phase margin was 42 deg at ff_hot without the shaper.** What failed: with only its
own ~15 fF on pa_out the preamplifier crossed at 13 MHz, near the fold-node pole. Cause: the
crossover gm1 x Cf/C_T / C_out is high when nothing loads pa_out. Fix: CO, 25 fF cmim on pa_out, and a
narrower cascode M1C (less fold capacitance): 83-89 deg at 5.6-7.7 MHz bare, 100-113 deg with the
shaper attached.

**Bench: the loop-gain formula had a sign error.** What failed: the first Middlebrook current
injection gave T = -15.9 on a test loop whose true T is -6.56. Cause: the return-side current was
taken with the wrong direction. Fix: the formula was checked on a loop of known gain with loading on
both sides of the break (exact match), for injection on either side; loop.sp injects into `in`,
with Ti = -(i(VLB) + 1)/i(VLB).

## Discriminator and DACs

**Discriminator with an NMOS-mirror load was too slow to fire near threshold.** The first disc had the plan's
PMOS pair into an NMOS current-mirror load (long 0.75/14 devices for matching) and a common-source second
stage. At DC it tripped where expected, but a 100 ns CR-RC pulse had to overshoot the DC trip by about 3 mV
(2 LSB) before it fired. Cause: at rest the 40 mV threshold imbalance (~300 nA) pulls the high-impedance node to
the rail, and the overdrive current (gm x 0.5 mV, ~4 nA for ~40 ns) cannot bring it back; on top of that the
mirror's ~200 fF gate capacitance put a ~40 ns pole in the vref-side signal path. Fix: rhigh loads (the plan's
choice; fast, linear, no saturation at rest) and a clamp on the second stage's high-impedance node that holds it
just beyond its switching point at rest, referenced to the mirror diode, so the node moves to its switching
point with the signal and only the last few mV need the overdrive charge.

**ith and itrim could not be one net behind two ports.** A SPICE subcircuit cannot give two port names to one
internal node, and both DAC currents must enter the vref-side load. Fix: the load is a chain of 8 rhigh units;
ith enters at its top and itrim at the 7/8 tap, so a trim current weighs 7/8 of a threshold current (set by
resistor ratio, which matches well); the trim unit current stays ~10 nA.

**Threshold moved tens of mV over corners from stage-2 systematic offset.** With a common-source stage 3 whose
NMOS (short channel) was referenced to a long-channel replica, and with the stage-2 mirror output at a very
different Vds from its diode, the stage-2 switching point sat 20 mV (input of stage 2) away from balance, i.e.
~7 mV at sh_out, and it moved with the corner. Fix: the output of stage 2 is on the side that is off at rest, the
mirror output then sits at the diode's voltage when it switches, and stage 3 is a PMOS at half the mirror's
density with a load of half the current, so stage 3 switches at x = V(pb2) at every corner.

**Stage-2 tail starved at ff_hot.** With the rhigh loads at bcs (-25 %) and 1.32 V the stage-1 outputs sit at
~0.2 V, and the NMOS stage-2 tail had only ~80 mV of Vds, so its current and the decision speed fell. Fix
(partial): a weak-inversion NMOS bias diode (2/2 at 50 nA) and a wider tail, for a lower Vdsat. The pulse
overdrive that fires at ff_hot is still larger than at tt (see the thresh bench's delay rows).

**Counting the rest current of the clamp.** The clamp absorbs the mirror's copy of the whole stage-2 tail at
rest, so stage 2 costs twice its tail current (0.54 uA tail gave 2.5 uA for the disc). Fix: tail 0.2 uA
(measured, M9 5/2), disc at ~2.0 uA.

**Bench scalars lost between analyses.** In ngspice each analysis makes a new current plot, so `let` results
from an earlier analysis vanished and `>` inside `let` is taken as output redirection. Fix: scalars in `set`
variables, result vectors in the const plot, `gt` for comparisons.

**The disc does not fire on a pulse only 1/2 trim LSB over its DC trip at ss_cold and ss_hot (open).** The thresh
bench's CR-RC pulse (100 ns peaking) with its peak 1/2 average trim LSB beyond the DC trip fires at tt (139 ns from
the pulse start) and ff_hot (153 ns), but not at ss_cold or ss_hot, where it needs 1 LSB (fires at 161 ns and
137 ns). Cause: the pulse stays beyond the threshold for only ~40 ns, and at the slow corners the clamped stage-2
node x does not get far enough past the stage-3 switching point in that time (at -30 C the clamp holds x ~0.23 V
above its switching level at rest, against ~0.15 V at tt, and the hysteresis feedback, which needs y above an NMOS
threshold, is weaker: 0.4 mV). Tried without success at ss_cold: stronger, weaker and body-tied clamps, a 2.8x
stage-3 load, a wider stage-2 pair, longer stage-1 resistors, a short-channel hysteresis switch; a 1.4x stage-2
tail helps at ss_hot only. Not fixed: the pulse threshold is up to ~1 LSB above the DC one at the slow corners.
The calibration uses pulses of the same shape, so the offset is trimmed out with the rest, and every firing seen
comes within 161 ns of the pulse start (well inside 550 ns).

## Calibration injector

**Tap trees wired to floating nets.** The first cal_ladder netlist connected the pass trees to nets
`n16`, `n32` ... while the ladder array named its nodes `n[16]`, `n[32]` (xschem expands the vector
label `n[255:1]` into bracketed names). Cause: plain names on the tree's labels, bracketed ones on the
ladder's. Fix: every ladder node on a tree label is written `n[k]`; the netlist was checked for one
`.subckt` with 256 units and trees that end on `n[...]` nets before any bench ran.

**A .dc sweep of the code did not converge; lone operating points were wrong at some codes.**
Sweeping one code source (0 to 255) decoded into bits by B sources made Newton jump at every code
where several bits flip: the rhigh model warned that its internal voltages exceeded vmax, 'singular
matrix' at ladder nodes, gmin stepping at most codes, two minutes for the sweep. One `op` per code
was fast but, after gmin stepping, landed on points up to 0.2 mV off at a few codes (ss_cold: codes
120 and 241, a false DNL of 0.18 LSB that moved to other codes with reltol). Cause: the ladder hangs
on an ideal current source, so Newton starting from zero has only 256 nonlinear rhigh units to hold
the top node. Fix: each code's point is reached by a short .dc of I_lad from 0 to 100 nA in 20 nA
steps, reltol 1e-5; ss_cold's dnl_max fell to 0.006 LSB and no code stands out.

**Gate leakage of the pass switches made 0.88 LSB of DNL at ff_hot.** With 0.3u/0.2u pass devices the
inject bench gave dnl_max 0.88 and inl_max 0.80 LSB at ff_hot (0.06 at tt, where part of it may be the operating-point artefact above), and 3.7 uV
between the taps at code 0. Cause: an ON thin-oxide gate at 1.32 V and 70 C leaks into its channel,
121 pA for 0.3u/0.2u (measured, one device, Vs = Vd = 0.1 V); 30 ON gates put ~3.6 nA into ladder
nodes that change with the code, against I_lad = 100 nA. The leakage falls steeply with size:
28 pA at 0.3u/0.13u, 5.3 pA at 0.15u/0.13u. Fix: every pass device (both trees, MHI, MLO) is
0.15u/0.13u; ff_hot then gives dnl_max 0.13 and inl_max 0.10 LSB. The smaller switches also cut the
tree's capacitance, so tap_hi settles after the rising edge 4x faster at ff_hot (118 to 26 ns).

**Bench sign and naming slips.** The first bench printed q94_e = -1002 (the charge amplifier counts
positive charge delivered into `in`; the falling plate draws it in, i.e. electrons), and names such
as `q${c}_e` came out literally (ngspice's control language does not expand `${c}` and reads `$c_e`
as one variable). Fix: electrons = (q before - q after the fall), and figure names end in the code
(`qe_c94`).

**Off-leakage of the pass trees leaves 0.13 LSB of DNL at ff_hot (not mended).** With the least
switches (0.15u/0.13u) ff_hot still gives dnl_max 0.13 LSB, at the carries of the upper bits (code
127 to 128: -0.13; 143, 175, 207, 239: +0.05 to +0.07). Cause: an OFF switch whose gate is at vss and
whose source sits on a ladder node leaks 18 pA at 10 mV and 71 pA at 120 mV across it (ff, 70 C,
measured); the level-4 switch of the tap_hi tree spans up to 128 units, so the shunt moves with
cal7. Longer or wider devices leak more in this kit (0.15u/0.5u: 1.1 nA off, 0.31 nA gate), so size
is not the cure. Left as it is: 0.13 LSB is 0.9 e- at ff_hot, far below the 7 e- quantisation.

**tap_hi settles slowly after the rising edge at the top of the ladder (not mended).** After inj
rises the plate's charge lands on tap_hi; back to within 1 % of the step takes up to 186 ns at
ss_cold (code 255; 99 ns at code 128, 30 ns at code 94), 101 ns at tt, 26 ns at ff_hot. The falling
edge, which carries the test charge onto tap_lo (at most 16 units up), settles in 2 to 11 ns at
every corner. Cause: tap_hi sits up to 256 units (2.9 MOhm at ss_cold) above vss, and the ideal
current source above leaves the upper string floating, so the ladder's own distributed capacitance
(r3_cmc area and fringe terms of the rhigh units) moves with the tap. Neither R (fixed by I_lad and
0.8 mV a code) nor the unit's capacitance (already the least width) can be cut much. It costs
nothing here: the plate has 1 us (10 clock periods) on tap_hi before the fall, > 25 time constants,
and q94_e agrees with C_inj x dV to 0.01 % at tt. A bias block that feeds the ladder's top from a
mirror sees the same (its output impedance is far above 2.9 MOhm).

## Front end rebuilt for gain from passive ratios (csa, shaper, bias)

Found while the front end was rebuilt for gain from passive ratios, pole-zero cancellation and noise
(noise, loop and walk benches, schematic; runs under the front-end worker's scratch folder).

**The fold node was slow: the csa's crossover fell to 2.9 MHz.** Cause: more degeneration on the fold
source lifted the fold node, left M2 with 0.12 V (triode) and put about 480 fF on the fold. Fix: the
cascode-bias diode MCB longer, M2 redone as weak-inversion 4/2 units.

**With a follower on pa_out the gain still moved +19 / -20 % over the corners.** Cause: the csa's rise
and the shaper OTA's closed loop were set by gm's and MOS capacitance (the disc pair's ~200 fF on the
OTA, a low feedback factor as R1 shunts the summing node) while rhigh x cmim moves 0.61x to 1.55x. Tried
and not kept: a larger OTA tail or smaller pair, an isolation resistor to the disc (worse), a
constant-gm tail on the OTA alone. Fix: csa, follower and OTA biased from an rhigh-referenced
constant-gm cell, so their time constants move with the shaper's: the gain per injector-nominal
electron is within -4.2 to +0.7 % of tt's 38.9 mV/ke- at every corner.

**The loop bench read a shaper loop gain of -1.** Cause: the csa's and the shaper's injections ran in one
AC analysis. Fix: one injection an analysis; the phase margin wrapped to (-180, 180] deg.

**.noise stopped after a transient ("too many iterations").** Fix: .noise first, from a fresh operating point.

**Pole-zero with N = C1/Cf = 48 units overcompensated** (-40 e- 2 us after 16000 e- at tt). Cause: the
follower and the reset's nonlinearity do not make N = C1/Cf exact. Fix: the unit count trimmed on the
walk bench: 40 units, -10 to +12 e- at every corner.

**The constant-gm cell took over 40 us to start at ss_cold.** Cause: a permanent start-up current of
~1.5 nA charging ~1 pF of gate. Fix: a start-up that switches itself off once the cell runs (leaks
~2.5 % of the cell's current at ff_hot).

**ENC at tt is 59.3 e- against the plan's 50 e-** (out of reach within 16 uW; signoff/pending). Attempts:
(1) more degeneration on the fold source: headroom-bound at ss_hot, where the cascode M3 went into
triode; (2) input device width and length swept: L = 0.35 um best, 55.5 to 57.7 e- with the shaping;
(3) less current in the follower and load to free power for M1: 59 e- within 16 uW. M1 alone is 46.7 e-
(channel thermal 37.6, induced gate 22.7, flicker 16.0); 50 e- at 100 ns peaking needs 1.5 to 2x M1's
current.

## Band-limited discriminator

**The thresh bench's operating points converged through ngspice's transient fallback** (review of the
first cut, F7). Cause: DC sweeps in 10 uV steps through the disc's regenerative flip; Newton could not
follow it. Fix: trips taken on slow ramps, every run starting at rest outside the hysteresis band.

**An extracted run measured no trip.** Cause: ramps started 4 mV from the trip, inside the (now 5 mV)
hysteresis band, and the operating point landed fired. Fix: every run starts at rest, with a 2 us
pre-ramp. **At ss_hot the fine trip was missed**: the coarse ramp (7.5 mV/us) lagged past the fine
window; a slower coarse ramp and a wider window. **At ff_hot "timestep too small" at the flip**: a 5 ns
step limit on the fast ramps.

**Magic's rhigh was no device.** Cause: the first post-step grew only the poly layer, which Magic
writes at the heads alone. Fix: layout/rhigh_layers.py grows poly and the 128/0 body into EXTBlock and nSD.

**Kit MOS cells under 0.5 um wide fail Metal1 spacing** (gate contact too near source and drain).
Widening them slowed the clamped node x (k 0.78 at ff_hot). Fix: first-cut sizes, drawn without the
cell's gate contact, with an own contact 0.25 um further out. DRC also met Metal1/Metal2 minimum area,
Metal3 stub spacing, Via4 end caps and latch-up tie distance: grown pads, 0.2 um stubs, wire end caps
and tap strips along each row.

**Halving the stage-2 tail tripled the hysteresis** (1 to 5 mV schematic, 1.7 to 7.3 mV extracted);
kept, since halving the hysteresis current dropped k to 0.76 at ff_hot.

**On the extracted disc k (pulse trip over DC trip) falls to 0.69 to 0.82** against the rows' 0.8 (0.89
to 0.91 on the schematic; signoff/pending). Cause: the wiring on the second- and third-stage nodes,
about 13 fF each on x and y against a few fF of device, and more on a and ith. Attempts: (1) risers
beside their devices and supply tracks between the fast nets: x from 22 to 13 fF, k at tt from
0.67-0.70 to 0.72-0.74; (2) Cd from 5.8 to 5.0 um and the stage-2 tail from 3.5 to 5 um wide: k at tt
0.77-0.79; (3) scratch trials: the tail at 7 um gives 0.79-0.81 at tt, a wider hysteresis sink or Cd
4.5 um barely help (ff_hot 0.70-0.74). A tighter local layout of stages 2 and 3 is the next step.

## Drawn trim_dac and inj_switch

**MIM.f: a 1.14 x 1.14 um cmim is under the kit's 1.30 um2 minimum area.** Fix: the unit is 1.14 x 1.15
um (2.1497 fF at tt), for C_inj and for Cf alike.

**MIM.h: Magic's capacitor generator drew no via over a 1.14 um MIM** (its contact ring plus the 0.36 um
border Magic applies on writing leave no room for a 0.42 um cut). Fix: the unit painted with the MIM
contact over the whole MIM.

**Magic's transistor generator, w <= 0.3 um**: gate-contact metal 0.16 um from source/drain metal (rule
0.18), minimum-area and via-spacing errors. Fix: those transistors drawn by the scripts themselves.

**Metal2 notch, Metal3 minimum area, labels moved onto vias.** Fixes: stubs as wide as their pads, tap
tracks extended 1 um, every label on bare metal.

**trim_dac's first LVS: nets d[k] open** (the channel via2 at each slice jumper missing). Added.

**The first inj_switch coupled the plate 3.4 fF to tap_hi and 3.2 fF to tap_lo** through full-length
tracks. Fix: tracks only as long as their pins need.

**itrim_p wiring (12.9 fF, Metal3 beside vss) stopped the disc deciding at 1/2 LSB** (thresh, tt). Fix:
itrim_p on Metal5, 7.3 fF.

**C_inj extracts 10 % high** (2.366 fF at tt): TopMetal1 (at least 1.64 um wide) over the MIM's 0.6 um
Metal5 border adds 0.216 fF from `in` to the plate; a 1.14 um unit can't avoid it. Not a fault of
function: the channel's rows count what the bench injects, and qinj_actual reports it.

## Start-up from the supply ramp

**The front end took tens of microseconds to settle from the ramp** (channel bench, release at 6 us:
at tt sh_out 1.8 mV off at 24 us, the supply current still rising at 65 us; at ss_cold and ss_hot the
channel calibrated on a moving baseline and then gave no hit at all, not even at 1600 e-). Causes and
what was done:
- `in` started at -0.87 V (tt) and -1.28 V (ss_cold): the transient's start at vdd = 0 with 10 pA drawn
  from `in`, and the reset recharged it slowly through its replica's gate slewing at 5 nA. Fix: the
  reset MF, its replica and the pole-zero device at L = 5 um, 20 nA in the replica; the bench's leakage
  ramps with the supply.
- The shaper's gain rose 17 % when the pole-zero device went to L = 5 um (its 40 long gates had loaded
  the node and attenuated C1). Fix: CF2 23 units and RF 198 um, back to 39.3 mV/ke-.
- vref jumped to 0.55 V at the end of the ramp (its filter capacitor sat between vref and vdd). Fix: a
  capacitive divider matched to the resistive one.
- Still open: M2's gate filter (RP into CP and the M2 row, ~10 us) and M4's. Faster filters, a
  power-on timer shorting Cf or the filters, or vg pulled low while it ran, each latched the
  preamplifier with pa_out at 0 V for tens of microseconds: the reset conducts only while pa_out is
  above `in`, so an `in` that lands a millivolt above its operating point drains through the 10 pA
  leakage alone (0.05 mV/us). The next step is a reset path that can also pull `in` down, or a clamp
  near vss. Meanwhile the channel bench releases reset at 44 us; sh_out is settled by 24.7 to 40.4 us
  at the four corners (no mismatch).

## After the clean-clone run of commit c4b922f

**hits_1060 at ss_cold, sample 1: 2 of 4 strobes hit.** The channel had calibrated to trim 20; the four
1052 e- strobes gave the same sh_out peak (-43.26 mV) on an unchanged baseline (within 0.1 mV), yet the
first two fired and the last two did not: the threshold itself was moving. Cause: the trim DAC's bias
node ib_trim (and the threshold DAC's ib_thr) starts near vdd after the ramp and is pulled down by one
43 nA mirror unit through about 2 pF of DAC gates: it slewed at 20 to 30 mV/us for some 20 us, then
settled with a ~10 us tail, still moving 0.65 mV/us at the 44 us release; the disc's reference-side
node moved by 6 mV of V1 between the search's last decision and the strobes (a scratch rerun of the
CI deck with the disc's and the DACs' nodes probed). Fix: the trim DAC's bias at four times the
current, into four times the diode units (the DAC's own 4 and 12 more in the bias block), so that the
unit current, and the LSB, stay as they were; ib_trim now settles by 15 us at ss_cold (same scratch
deck). Both ss_cold samples then hit 4 of 4 at 1060 e- (channel bench, ss_cold, --samples 2). The
threshold DAC's bias stays at one unit: at the global code 1 its one set unit is about 5 % of the
threshold at trim 16.

**hits_1060 at ss_cold, sample 2 of the new netlist order: 2 of 4 again** (the netlist's new devices
reorder the mismatch draws, so CI's two samples are two other chips). The same pattern: first two
strobes fire, last two do not, at one pulse height. A rerun with the disc's first-stage output probed
showed its trip at V1 = 26.4 mV; the strobes peaked at 26.66, 26.47, 26.30 and 26.07 mV while its rest
drifted -0.2 mV over the four; between the search's decision on bit 4 (46 us) and the first strobe
(56 us) the rest had drifted 3.3 mV beyond half's own step, about 35 e-, from sh_out rising against
vref (+0.47 mV) as the preamplifier's bias filters settle and the first stage's loads with it. With
the search leaving the threshold up to half an LSB above the calibration charge, the 1060 e- strobe
keeps about 30 e- of margin, and the drift took it. Fix: reset released at 64 us instead of 44 us
(Goatrim: design notes, Start-up).

**Power at tt, sample 2: 16.32 uW against 16.** Causes: the nominal 15.75 uW left about 1.5 sigma for
the mismatch of the constant-gm bias (sigma 0.41 uW over 16 samples of the offsets bench at tt, seed
777; the preamplifier's current follows the cell and its weak-inversion mirrors), and the threshold
DAC dumped all 63 units (0.55 uA) into vss whatever the code. Fix: the threshold DAC's clear bits have
no drain path (its code is static); the vref divider at four times the resistance (55 nA); the trim
DAC's faster bias adds 0.13 uA. Offsets bench at tt, 16 samples, seed 777: mean 15.07 uW, sigma 0.38,
highest 15.78.

**trim_margin at ff_hot: both of CI's samples of the new netlist order calibrate to code 5** (at
least 6). Cause: the corners' calibrated codes without mismatch are 13, 18, 11 and 9 (tt, ss_cold,
ss_hot, ff_hot) with the global code 1 (clean-clone run of commit 83cbe30), so ff_hot sits 3 codes from the bound, about 1.6 sigma of the
mismatch (about 2.5 codes); both samples happen to be about 1.5 sigma low. Tried: the global code 0
(one threshold unit lower): the samples' codes went to 6, but the corners' codes without mismatch did
not move, and the threshold at trim 0 fell to the baseline (1 e- at tt and ff_hot, latency bench), so
the bottom of the trim range fires on noise and the offsets bench's k at trim 0 is undefined.
Reverted to code 1. The row stays open (signoff/pending): the corner spread of the threshold
(thr16_window, open) and the mismatch together nearly fill the trim range.
Third attempt: a trim LSB 5/4 as large, to spread the corners' codes less (the bias block's MNM at 5
units, 219 nA into ib_trim, in a scratch copy of commit 702dce6; latency bench at ss_cold, no
mismatch). The LSB came out 58 e- (down) and 70 e- (up) at ss_cold, but the threshold at trim 16
rose with it, from 890 (commit 83a00e2, make offsets-k) to 1076 e- (trim 0: 153 e-, trim 31:
2119 e-): at trim 16 the DAC's own 16 units are most of the threshold, so its unit current
scales the threshold with the LSB. At ff_hot, 1413 e-
at trim 16 before, the codes would fall further. Reverted; not run at the other corners.

**The latency bench read the threshold at trim 0, ff_hot, as 1 e-** (after the threshold DAC lost its
dump path; k at trim 0 then came out as 58). Cause: at ff_hot the disc's rest at trim 0 lies inside
its hysteresis: a run by hand with that deck shows the disc resting high or low at the same V1
(-4.3 mV) depending on what came before (a hole pulse brings it low, and it stays low), and the
operating point landed in the high state, so every bisection step "fired". Fix in the bench: the
operating point is solved at trim 31, where the disc can only rest low, and the pins step to the
code at 2 ns, before the pulse at 200 ns. Open in the design: at ff_hot a channel at trim 0 that has
fired once may stay high at rest; only a chip calibrated to code 0 (saturated) meets it.

**A larger constant-gm cell made the preamplifier relax.** Tried to halve the power's spread: MB1,
MB2, their PMOS mirror and the output mirrors at 2/16 um (four times the area). At ss_cold (mismatch
seed 1, scratch deck) pa_out then swung between 0.31 and 0.45 V with a 2.8 us period and sh_out jumped
by up to 45 mV; with the 1/8 um units it drifts smoothly. Reverted; the spread stays as above.

**The CI run took 37 minutes** (the target is 30). Causes: the offsets bench's first DC sweep
took 44 s of a sample's 52 s (gmin stepping at most code steps, and a singular first matrix on the
ladder's switched-off taps, which in 16 of 256 samples fell back to a transient operating point); the
channel and latency transients stepped at their print step (2 ns and 1 ns) through quiet stretches.
Fixes: the offsets bench with itl2 = 400 and rshunt = 1e15 ohm (the same figures to five digits, tt
sample 5, by hand; no transient fallback in 16 samples); the channel's transient with a 10 ns largest
step (the same figures at tt to 0.03 %, 1.9 times faster); the latency bench's with 5 ns (thresholds
within 0.5 %, latency within 0.3 ns, 1.7 times faster) and 10 halvings of 0 to 3000 e- (2.9 e-)
instead of 12.

**The CI run of commit 348d6e0 took 47 minutes** (2821 s; the target is 30). Causes, timed on
one core of this machine by hand (`rusage` and time stamps in copies of the run decks): an offsets
sample took 76 to 88 s, of which each of its six operating points took about 5 s (a thousand Newton
iterations: gmin stepping, the reset device at `in` in weak inversion), each DC step of 0.25 nA out of
`in` some 120 iterations, and each reset 1.5 s; a channel run took 15 minutes, half of its first 20 us
spent on the bench clock's edges while reset held the logic. Fixes: the offsets bench reads the taps
from the ladder's own nodes (no sweep of the calibration code), puts the trim states and the coarse
trip in one selector sweep with current steps of equal ratio (25 %), takes the power from that
sweep's first point instead of an operating point of its own, and finds V1* with one fine sweep of
16 pA steps instead of 8 pA (tt samples 1 and 2: the same figures to 0.01 % but V1* and sh_out at it,
which move within the fine grid's step, 0.6 mV of V1, so the thresholds within 7 e-; 49 s a
sample); the channel's clock runs 10 cycles after the ramp and again from 2 us before the release (every flop is held by rst_n in the pause; the same figures at tt to four
digits, 10.9 instead of 15.1 minutes); the thresh bench's trip transients stop at the first point past
the flip (`stop when`; the points before it are the whole run's). Tried and reverted: ramps twice as
fast in the thresh bench (the trips moved 0.2 mV and the hysteresis 0.7 mV with the ramp's rate, which
would have moved the k rows), KLU (ngspice has no .noise with it, and a deck can't switch back),
quarter steps between the trim states (no fewer iterations), nodesets and other gmin options (no fewer).
The clean-clone run of commit 702dce6 on this machine (8 cores; its benches run about 3 times slower
here than in earlier sessions) then took 3938 s, of which the offsets bench's 256 samples about 33
minutes and the benches that run after them (latency, thresh, walk, inject) 17; the planted fault's
reruns 5. Then the offsets and latency benches set their pins by altering sources instead of
parameters, so each deck is read once (a reset re-reads it, 1.5 s): an offsets sample from 47 to 40 s,
the latency bench at tt from 479 to 384 s (the same figures but thr31, within one bisection step,
2.6 e-); the clean-clone run of commit 4b94a83 here then took 3310 s. Tried and reverted: reltol
1e-3 in the offsets bench (the DC figures the same, the transient's drop moved 0.06 %).

**The offsets bench's .noise saved nothing once the pins were altered instead of reset** ("no data
saved for Noise analysis"). Cause: the selector sweep's `save` list stays in force without a reset.
Fix: `delete all` before each analysis that follows it.

**The offsets bench's noiseless codes for CI's two tt samples are 9 and 7, the channel's 11 and 10**
(clean-clone runs of commits 702dce6 and 4b94a83; the same chips, their supply powers differing by
0.06 uW between the benches). Likely cause: benches/offsets_post.py interpolates k linearly in the
code, while the pulse thresholds are linear in it (latency bench) and k, their ratio to the DC
trips, is not: at code 8 the linear k is about 11 % low. The search rerun on that run's two logs
with the thresholds at trim 0, 16 and 31 interpolated instead gives 10 and 9. Not fixed yet: the post
and its tests are the next change (Goatrim: review table, G4).

## Benches

**signoff renamed probes inside the drawn disc** (`xafe.xdisc.a` became `xafe.xdisc_a` and the run
stopped). Cause: signoff takes any deck line that starts with `x` and holds a word equal to a drawn
cell's name as an instance of that cell; the line instantiating goatrim_afe ended in the net `disc`.
Not the design's fault. Fix in the benches: the disc's output net at the deck's top level is `disc_out`.

**The offsets bench's thresholds read 1.39x low against the latency bench's pulse thresholds.** Cause: k
from the thresh bench's synthetic CR-RC pulse (0.75 at tt) is not the real shaper's pulse through the
drawn disc (0.54 at trim 16, tt). Fix: benches/offsets_k.csv from the latency bench's thresholds at
trim 0, 16 and 31 against the offsets bench's DC trips, at each corner (`make offsets-k`).

**The offsets bench's fine trip sweep missed the trip at ss_cold and ss_hot.** Cause: the coarse
crossing is interpolated between sweep points, so the flip can lie a whole step above it. Fix: the
fine window reaches a whole coarse step past the crossing.

**The actual injected charge from the channel read 10 % off** on the first cut's drifting start.
Cause: pa_out's drift between the edges. Fix: each step read 120 ns after its edge less the line
through the 300 ns before it.

**The noise bench's transient stopped at its last point at ff_hot** (clean-clone run of commit
83cbe30: "Timestep too small" at t = 4.5 us, its stop time, after every figure had been measured;
signoff voided the run, so enc, gain_ff_hot, enc_corners and peaking had no ff_hot value). Fix: the
transient stops at 4.45 us (its last measurement reads to 4.4 us); rerun at ff_hot by hand: no error,
the same figures (ENC 66.6 e-, gain 42.1 mV/ke-, peaking 68.5 ns). The whole CI was not rerun after it.

## CI time and the offsets emulation (second pass)

**CI's run of commit 2d97b88 took 3298 s**, over the 30 minutes. Cause, by profiles at tt: every
analysis that starts with an operating point spent some 1000 Newton iterations in gmin stepping (4 to
8 s each), and a jump of the trim code in the offsets bench's DC sweep some 700; the channel's analog
clock put about 27 time points into each 100 ns cycle (its PULSE corners are break points); the
channel's code pick was a 36 s transient; the ladder fault reran the whole inject bench (256 DC
sweeps and 9 transients) at four corners one after another (309 s). Fixes, each with the same figures
at tt unless said: the offsets bench with `.option itl2=20 srcsteps=10` (42 s to 14 s a sample, the
same figures to four or five digits); the channel's clock an XSPICE oscillator gated by a window
(16 000 time points against 23 000, the same code and hits); its code pick from the settled operating
point's ladder nodes (3 s; charges 0.16 % higher than the pre-run's, which had not quite settled; the
same codes); the thresh bench's pulse runs starting 0.2 us after the operating point instead of 1 us
(286 s to 208 s); the ladder's DC steps as a bench of their own (ladder), so that its fault reruns
that part alone. Tried and not kept: tmax 20 ns in the channel (tt's code went from 13 to 14); tmax
5 ns in the noise and walk benches (the detector pulse's gain moved by 1 to 2 %, against 0.02 %
between 1 ns and 0.5 ns; 2 ns moved it 0.5 %); a differential current at the disc's first-stage loads
as the offsets bench's trip knob (cheap sweep points, but no faster overall: the operating points
dominate); nodesets of every node from one sample (35 iterations at tt but none fewer at ss_cold, and
each nodeset iteration costs more); itl2 and source stepping in the latency and thresh benches (no
faster: their transients, not their operating points, dominate).

**The offsets bench emulated CI's two tt samples one code below the channel** (10 and 9 against 11 and
10, after k was interpolated by threshold instead of by code). Cause: the pulse threshold was the DC
trip divided by k, the nominal chip's pulse over DC trip, so a sample with a larger DC trip got a
proportionally larger overdrive; the two samples' untrimmed thresholds are 140 and 230 e- above the
nominal chip's. The disc needs about the same overdrive of V1 whatever its offset. Fix: the pulse
threshold is q_cal x (V1* + d - V1_rest(code)) / A, with d, the overdrive in mV, the nominal chip's at
trim 0, 16 and 31 at each corner (benches/offsets_overdrive.csv, `make offsets-overdrive`), linear
in the code between them. The emulated codes are then 11 and 10 (signoff sim of the offsets bench at
tt, two samples, commit 002e368).

**The ladder's per-code I_lad ramps were up to 0.22 mV off at ss_cold** (at the top codes; DNL 0.030
at code 26 against 0.002). They had replaced a sweep of the code that gmin stepping had left up to
0.2 mV off. Fix: one sweep of the code with itl2 = 20 and source stepping, which agrees with the same
sweep at reltol 1e-6 to 2.2 uV (by hand, ss_cold, commit 1982ad9) and takes 4 s against 14 s.

**A servo on V1 as the offsets bench's trip sweep did not converge.** Tried: equal currents into the
disc's first-stage load and out of ith, 1 mS times V1's distance from a swept target, so that one DC
sweep with cheap points would replace the coarse and the fine sweep at `in` (each with its own
operating point). Result on tt sample 104: 277 s instead of 15 s, and the disc never fired (by hand,
commit 0d84db2's deck). Not kept; not debugged further.

**itl2 = 20 left two of CI's 256 offsets samples without an operating point at trim 0** (tt samples
104 and 27: "Timestep too small, trouble with node iref"; the trim-0 rest of both lies next to the
disc's trip). Moving trim 0 with half next to trim 0 mended 104 but not 27. Fix: itl2 = 100 (both
converge, with the same V1* to 0.3 uV as with 400, by hand).

## The model and the start-up logic's flow

**The flow's buffer on the gclk output hid the gated clock's net from the clock-tree builder**
(CTS-0105): one AND2 drove 23 flops against Liberty's fanout limit of 8. Fix: `BUFFER_PORTS_ARGS =
-inputs` (flow/config.mk).

**Detailed routing spent one to three minutes on spacing violations at pins two tracks apart.** Fix:
`PLACE_PINS_ARGS = -min_distance 6 -min_distance_in_tracks`.

**Verilator 5.046 dropped the updates of a module variable made inside a function called from an
always block**: the logic bench's noise state did not advance, so every decision of a case drew the
same error. Fix: the noise is stepped inline; a Python replay of the same draws gives the same trim
codes. Also: a `$sformatf` format written as a concatenation printed garbage; the bench concatenates
the results of separate calls instead.

**An abrupt five-bit trim step made by `alter` stopped the model's extraction transient** ("timestep
too small"). Fix: the trim pins get a 1 ns RC edge.

**Trials of electron pulses alone piled up the pole-zero residue** and moved the extracted pulse
threshold by 55 e-. Fix: the trials copy the search's cadence, a hole then the electrons 1 us later.

**The injector's charge fitted from a plate fall straight after the operating point was 2.5 % off.**
Fix: it comes from an up-then-down plate edge pair, as in the search.

**The model's decision stage alone could not meet the pulse thresholds at trim 4 and 16 together**
(12 to 31 e- apart). Fix: the fit also scales the first stage's pulse gain by a factor (printed as
a1_gain, 1.06 to 1.18), which stands in for dynamics the model lacks; at ff_hot the fitted thresholds
are still 17 to 21 e- (about 0.3 LSB) off the transistors'.

**The model bench costs 112 to 218 s a run on one core of this machine** (under load), against the
two minutes budgeted: a jump of the trim code in its DC sweep of all 32 codes costs 200 to 450 Newton
iterations of gmin stepping (Gray order, fractional pin steps, other itl2 values, gminfactor,
gminsteps and KLU did not help), and the transistors' calibration 41 to 70 s (the clock's events).
Not fixed.

**itl2 = 100 still left two of CI's 256 offsets samples unsolved** (tt samples 34 and 230, at trim 0
and trim 0 with half; clean-clone run of commit 2a215fa). Fix: itl2 = 400 again, with source stepping
for the operating points; samples 27, 34, 104 and 230 then converge (by hand). The faster offsets
bench is given up with it.

## Operating range: the bias start-up

**The front end relaxed at -30 C with 1.2 V or more.** sh_out swung by up to 30 mV with a period near
1 us (tt, ss and ff at 1.32 V, -30 C), so the channel fired on 940 e- strobes and never settled.
Cause: the constant-gm cell's start-up pull-up (MSP, 0.15/100 um, gate at vss) carried 57 to 100 nA,
not the 12 to 30 nA that its note gave, against 45 to 90 nA in the 2-unit pull-down MSN. At -30 C
and 1.32 V the two were equal, su sat near 0.2 V and MSU fed some 20 nA into the cell's PMOS diode,
and the loop through su, MSU, the cell and MSN relaxed (operating points of the bias alone into
fixed pin voltages, by hand). Fix: the pull-up is a PMOS on the iref mirror's gate pg, four times
a unit's length (11 to 12 nA at every corner tried), and MSN has 4 units, so that the pull-down
outruns it 7x or more. su now rests at 2 to 4 mV and MSU leaks at most 1.9 nA (ff, bcs, 70 C). The
start-up bench (`startup`) shows it at every corner and crossing. The cell's own current at
tt, 1.32 V, -30 C fell from 90 to 59 nA: a third of it had been the start-up's.

**With the start-up's pull-up from iref, the preamplifier latched at ff and 70 C** (pa_out at 0 V
from 5 us on, at every sample; channel bench at ff_hot). Cause: at 70 C on fast devices the cell's
own leakage lifts nb1 during the ramp, so that MSN sinks more than MSP's 12 nA while the cell is
still far from running. su never rose, MSU never fired, and the cell crawled up over 5 us. In that
time the reset charged `in` to 0.24 V while pa_out was high, then M1 outran the fold source, whose
gate filter was still settling, and pa_out fell to 0 V, where the reset no longer conducts. `in`
then drains through the 10 pA leakage alone. The start-up bench read it as quiet (sh_out flat).
Fix: a 0.7 pF MOS capacitor from vdd to su (MSK) lifts su with the ramp, so that MSU starts the
cell within the ramp, and the weak pull-up still sets the turn-off margin afterwards. The start-up
bench also checks pa_out at rest (startup_pa). Note that the kick needs a supply ramp of the order of
the bench's 2 us; a slower ramp leaves the start to the weak pull-up.

## The threshold after calibration

**A discriminator tail from the constant-gm cell alone raised thr16 at ss_cold to 1467 e-** (first of
three attempts on the drift, drift bench). Cause: the cell runs in weak inversion (nb1 near 0.21 V
at tt), so its current goes as T/R and is about half of tt's at ss_cold. The disc's first-stage
outputs sit at tail x load / 2, and the second stage's tail dropped to a 36 mV drain. Fix: one of the
two tail units from the cell, one from iref.

**The second attempt drifted 1.43 e-/K.** Cause: the hand estimate counted a cell unit taken off the
trim current as a full iref unit, while it carries about 41 nA at tt, and the overdrive part of the
pulse threshold does not scale with the DAC current. Fix: a small model fitted to that attempt's
thresholds and the bias block's currents chose the third (trim current 4 iref units less one cell
unit, 15 trim diode units): 0.84 e-/K at tt, within 0.02 e-/K of the model.

**thr16_window still misses at ss_hot (1155 e- against 1150).** Cause: once the temperature drift is
cancelled with cell current, thr16 follows the rhigh corner by about +-12 %, and the four corners
span 1.34x against the window's 1.35x. Not mended. The trim diode count centres it, and one step of
it moves every corner by about 6 %.

**The thresh bench cannot see a bias change.** It drives the disc and the DACs from ideal sources,
so its tail headroom and LSB ratio rows stay where they were. The tail's drain voltage in the channel
was read from operating points by hand instead: 331, 227, 225 and 424 mV at tt, ss_cold, ss_hot
and ff_hot (208 mV at ss_cold before).

## The offsets bench

**Its fine trip sweep found no trip in 3 of 64 ff_hot samples** (a seed CI does not draw: samples
30008, 30051 and 30059). Cause: the sweep began with its own operating point 0.35 nA below the last
coarse point that did not fire, inside the disc's hysteresis at ff_hot (sample 30008 fires at
1.895 nA and falls back at 1.495 nA; its window began at 1.513 nA), so it could start on the upper
branch and see no rising edge. Fix: the fine sweep starts at rest and climbs to its window, and a
window that starts high or holds no rise stops the run with an error. The trip is read at vdd/2.

**An offsets sample cost 9000 to 11 400 Newton iterations.** Cause: itl2 = 400 also bounds each gmin
step, so every operating point that Newton did not solve cost 1100 to 1500 iterations. Fix: itl2 = 20
(50 in the fine sweep) and a lead-in from 17 pA: 3500 to 4700 iterations, about 10 s a sample on
one core. The four tt samples that itl2 = 20 left unsolved before now converge, very likely because
of the bias start-up fix (not confirmed). Tried and not kept: itl2 = 1000 and 3000, itl1 = 1000,
noopiter, and another order of the trim states.

## Operating range: the gain at ss, 1.08 V, -30 C, bcs passives

**The gain per injector-nominal electron is 37.2 mV/ke- there, under the row's 38.3** (noise bench;
pa_out's gain holds at 39.7, so the loss is the shaper's). Cause: the shaper's OTA and the follower
are biased from the constant-gm cell, whose output currents are 14 % lower at 1.08 V than at
1.32 V at that crossing (7 % in the cell, 7 % in the output mirrors' drain voltage). Extra currents
added by hand gave 4 % of gain for 16 % more shaper current and 3 % for 16 % more follower current.
Attempts: (1) the shaper's tail and its diode as 2/2 um units (four times W/L, for headroom):
37.4 mV/ke-; (2) the cell, its mirror and every output as 2/16 um units, against drain-voltage
effects: 36.8 mV/ke-. Neither kept. (3) With the power change below (2/16 um units, RB 194 um), a
17th unit in the shaper's tail: 37.7 mV/ke- (noise bench at ss_cold_bcs, by hand). Kept, since it holds
ss_cold and ss_hot; a further unit would cost power that the power row does not leave. Open
(signoff/pending).

## The clean-clone run of commit c7d04d4

**The model bench found no DC trip in 5 of 8 runs** ("measure sel_up ... out of interval"). Cause:
its trip sweep runs at trim 0, and with the bias of the threshold drift the bottom of the trim range
lies near the baseline, so a sample can rest with the disc already high at trim 0 (tt sample 1:
disc high at every point of the sweep). Tried: the sweep at trim 8 with the ramp to 3 nA; the sweep
then still read trim 0's V1 at tt sample 1, ff_hot's transient lost its operating point, and
ss_hot sample 1 found no fall. Reverted; model_trim stands in signoff/pending until the model's
extraction is rebuilt from block runs.

**The offsets bench found no operating point for tt sample 91** at its coarse sweep's first trim-code
jump, with itl2 = 20. Fix: that sweep alone runs with itl2 = 400, the rest with 20; sample 91 then
solves (by hand on the run's deck).

## Power after calibration

**The analog part alone could pass 16 uW** (64 tt mismatch samples of a seed CI does not draw:
mean 15.08 uW, sigma 0.5, highest 16.32 uW, before the logic's own power is counted). Cause: the
constant-gm cell and its mirrors were built of 1/8 um units, and their mismatch moved every current
that the cell sets together, the whole supply current by 3.7 % (one sigma, operating points of
goatrim_afe at tt over 32 seeds, by hand). Fix: every unit of the bias block is 2/16 um (the same W/L,
four times the area), which gives 2.1 %. With less channel-length modulation the outputs then copied
3 % low and the gain at ss_hot fell to 38.2 mV/ke-, so RB is 194 um instead of 200. The power is
taken from the preamplifier's fold source (25 units instead of 26, M1 5.5 uA instead of 5.8; ENC
+0.3 to +0.6 e-) and from the PMOS reference of iref (3 units at 130 nA instead of 6 at 250 nA), and
the shaper's tail gains a 17th unit to hold the gain at ss_cold and ss_hot above 38.3 mV/ke-
(39.0 and 39.1). The offsets bench at tt, 256 samples: mean 14.50 uW, highest 15.41 uW.

**The offsets bench lost tt sample 95 after that change** (no operating point at the coarse sweep's
trim-0-and-half step, itl2 400). Fix: gmin 1e-15 for the whole deck; samples 1, 2 and 91 give the
same figures to five digits.

## Start-up logic: clock gate, en and the capture window

**The routed block kept ten buffers, two flops and a latch on the free-running clock.** What failed:
after cal_done only the branch behind the latch-and-AND gate stopped; report_power gave the rest
6.1 uW at tt, and the latch took a delayed branch of clk while the AND gate took clk itself. Cause:
the reset synchroniser and the gate's latch sat ahead of the gate, so clk had a tree of its own.
Fix: the gate at the entrance with the synchroniser behind it, and an enable flop on the gated
clock's falling edge that is static once the clock stops (Goatrim: design notes, Start-up logic).

**Synthesis folded the gate into a NAND and an inverter, and the flow cloned the inverter once a flop.**
What failed: `assign gclk = clk & !stopped` became sg13g2_nand2b_1 and sg13g2_inv_1; the CTS step's
clock-inverter repair then placed one inverter next to each of 30 flops, so the NAND drove 30
inverters and the tree builder found no sinks on gclk. Cause: the RTL left the gate's cells to
synthesis. Fix: the kit's sg13g2_and2_1 placed by name under SYNTHESIS.

**The tree builder crashed (signal 11) behind the new gate.** What failed: with clk's one sink the
builder skipped clk (CTS-0041) and then stopped in separateMacroRegSinks on the gated net below it.
Cause: a tool fault in this OpenROAD when the clock's own net is skipped. Fix: the root given to it
(`-clk_nets gclk` in CTS_ARGS), which also keeps every buffer behind the gate.

**The logic bench's slowest sweep lost every bit once the window ended at 500 ns.** What failed: the
sweep at the plan's 550 ns latency repeated bit 4 and then cleared every bit (56 failures). Cause:
550 ns was the plan's upper bound, not a measured latency; the latency bench and its hand deck give
94 to 348 ns at the five corners. Fix: the sweeps run at the window's ends, 20 and 480 ns.

**report_power counted the clock behind the new gate.** What failed: the routed block read 22 uW
with the inputs static. Cause: unlike the latch-based gate, an AND cell passes the clock's activity,
and pin activities set by hand do not override a clock's. Fix: the cross-check disables the gate's
arcs (set_disable_timing) and sets its enable and output idle (flow/power.tcl).

**The channel bench took 13 minutes a run instead of about 2.5 with the clock gate as transistors**
(clean-clone run of commit e58f1e4: the whole CI 49.5 minutes). Cause: the bench's clock reached the
cell as an analog source for 43 us, and the transient stepped around each of its 860 edges. Fix: the
clock reaches the cell from 1 us before the power window to its end only, gated in the digital domain;
the RTL's own gclk carries the function throughout and clock_edges counts edges of either. The
channel_charge bench, which measures codes only, carries no clock cell.

**A 4000 e- charge in bit 4's window still moved the code by one at tt** (channel_charge bench,
clean-clone run of commit e58f1e4: trim 15 against 16; the same deck without the charge gives 16
twice). Cause: bit 4 is repeated about 1.3 us after the pulse, and the pulse's tail on sh_out moves a
decision that sits at the 15/16 boundary in this channel. Open (signoff/pending): a pause before the
repeat would pass cal_time's 12 us.
