# Design failures met in group B (disc, thr_dac, trim_dac, thresh bench)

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
