# Design failures met on the front end (csa, shaper, noise and loop benches)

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
