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
2.13 fF one code is 10.6 e-; 1000 e- is code 94 at tt.
