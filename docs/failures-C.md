# Design failures met in group C (cal_ladder, inj_switch, inject bench)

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
