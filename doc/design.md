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

## How the benches measure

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
- **Start-up.** The channel bench ramps vdd, iref and the detector's leakage from 0 in 2 us; en rises
  at 2.2 us and reset is released at 64 us. The bench clock runs 10 cycles after the ramp (the logic
  takes its reset on them), pauses, and runs from 62 us to the end on the same 100 ns grid: in the
  pause every flop is held by rst_n. The clock is digital (an XSPICE oscillator gated by a window), so
  its edges are events, not the corners of an analog source that the transient steps around: at tt
  16 000 time points against 23 000, the same trim code and hits (by hand, commit 2d97b88). The
  logic's outputs are scaled by the ramping supply (they never stand above vdd). sh_settle_us is the
  last time before release at which sh_out is more than 1 mV (about 25 e-) from its rest in the quiet
  window after calibration, so a channel still drifting through calibration reads unsettled.
- **Calibration codes.** Before the transient the channel deck solves the operating point at full
  supply, iref and leakage (the settled bias; sources that only this operating point turns on) and
  reads the taps from the ladder's own nodes: tap_hi of upper nibble a is node 16 (a + 1) (ilad for
  a = 15) and tap_lo of lower nibble b is node 16 - b, since the taps carry no DC current. That gives
  all 256 codes' steps; the step grows by one ladder unit from each code to the next, so the charge is
  monotonic in the code. The deck picks the code nearest 1000 e-, the largest at or below 1060 e- and
  the smallest at or above 940 e-. (A pre-run transient of the ramp with the nibbles stepped gave the
  same codes in 36 s against 3 s, with charges 0.16 % lower: its bias had not quite settled.)
- **Thresholds by pulses.** The latency bench finds the threshold at trim 0, 16 and 31 by bisection on
  a detector pulse's charge (10 halvings of 0 to 3000 e-, 2.9 e-), each step one transient from an
  operating point at trim 31 with the pins stepping to the code at 2 ns; the charge, the code and
  the plate are set by altering sources, so the deck is read once. A run that fires stops at its
  first point past vdd/2 (ngspice's `stop when`: the points up to it are the whole run's). The
  thresh bench's DC trips are slow ramps (8 mV over 20 us) whose transients stop the same way at the
  flip.
- **The offsets bench.** goatrim_afe as in the channel deck, no other kit device, so a seed is the
  same chip in both. V1 is the discriminator's first-stage differential output. One DC sweep of a
  selector gives V1 at rest at trim 16, trim 0, trim 31 and trim 0 with half, then the coarse trip: a
  DC current drawn out of `in`, which the pole-zero device carries across C1, moves sh_out down in
  steps of 25 % (0.25 nA to 7.1 nA) until the disc fires. The taps are read from the ladder's own nodes
  at the sweep's first point, which gives every code's charge and the calibration code as the channel
  picks it. .noise at V1 gives the decision noise; a 0.45 us transient at trim 31 (V1 peaks 160 ns after the charge at tt, 230 ns at ss_cold) (the disc then does
  not switch; the trim current enters the loads only) gives V1's rise A for the sample's own
  calibration charge, with the plate starting up and falling at 20 ns (the hole pulse that precedes
  it in the channel leaves 0.07 mV of a 42 mV pulse 1 us later, at tt); a fine sweep in 16 pA steps
  from 0.35 nA below the last coarse point before the crossing (outside the hysteresis) to the first
  one past it gives V1*, where the disc fires at DC. The supply power is read at the sweep's first
  point. The pins are sources that the control section alters between analyses, so the deck is read
  once. A pulse of q electrons lifts V1 by A x q / q_cal at its peak and fires the disc when that peak
  reaches V1* plus an overdrive d, the V1 that the later stages need in the time the pulse gives them:
  a code's threshold is q_cal x (V1* + d - V1_rest(code)) / A. d is the corner's, without mismatch,
  at trim 0, 16 and 31 (benches/offsets_overdrive.csv, made by `make offsets-overdrive` from the
  latency bench's pulse thresholds and this bench's V1 values: 7.6, 16.6 and 28.6 mV at tt), linear
  in the code between them (design review G4: the discriminator's filter from a pulse run, not from
  DC trips alone). An earlier form, a factor k on the DC trip (the pulse threshold over the DC trip,
  interpolated in the code), emulated CI's two tt samples one code below the channel's: a factor
  scales the overdrive with the sample's DC trip, which a sample with a larger offset does not need;
  the additive overdrive gives the channel's codes, 11 and 10 (`signoff sim signoff/goatrim.toml
  offsets --corner tt --samples 2`, commit 002e368, against the channel in the clean-clone run of
  commit 4b94a83). A code's V1 step is its binary share of trim 31's: the DAC's units are separate
  instances of 20 um2 (0.65 % each), so a bit differs from its share by about 1 e- rms against some
  50 e- of decision noise. benches/offsets_post.py runs the search as goatrim_ctrl does, each decision
  with a Gaussian error of q_cal x (V1's noise) / A, from a generator seeded with the sample's seed.
  With `.option itl2=400 srcsteps=10` the operating points go by source stepping. itl2 = 20 or 100
  was faster (a trim-code jump in some 30 iterations of gmin stepping against 700) but left CI's tt
  samples 27, 34, 104 and 230 without a solution at trim 0, whose rest lies next to the disc's trip.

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
corner; tap_hi = 16(a+1) units and tap_lo = 16 - b units above vss for cal = 16a + b. In the channel,
fed from the bias block, the ladder's operating point gives 0.856 mV, 11.5 injector-nominal electrons,
a code at tt without mismatch, and the deck picks code 87 for 1000 e- (84 and 85 for the two mismatch
samples); 8.6 e- a code at ff_hot to 15.7 e- at ss_cold, codes 116 to 64 (channel bench's e_per_code
and code_cal, clean-clone run of commit cf7fbab).

### Bias currents are set by unit counts
Every bias current is a multiple of one mirror unit (1/8 um, ~50 nA), because mirrors of unequal
widths copied 40 to 60 % short at these densities (Goatrim: design failures, "Bias"). The units are
2/16 um, the same W/L with four times the area of the first cut's 1/8 um: the constant-gm cell's
mismatch moved the whole channel's supply current by 3.7 % (one sigma) with 1/8 um units and 2.1 %
with 2/16 um (operating points of goatrim_afe at tt over 32 mismatch seeds, by hand). The diodes
carry a few units more than the outputs' sum would suggest, to make up for the outputs' larger
drain voltage (8 % per 0.2 V, measured at tt by hand on the bias alone).

### Threshold and trim DACs and the disc load
The threshold current enters the top of the disc's vref-side rhigh load (8 units) and the trim
current enters 7 units above vss, so one trim unit (12.5 nA) weighs 7/8 of its current: a subcircuit
can't give two port names to one node. thr_dac: unit 10 nA, 6 bits; trim_dac: unit 12.5 nA, 5 bits and
a half unit for `half`. The threshold DAC's clear bits have no drain path, so at a static code it draws only
its set units and its diode (it dumped all 63 units, 0.55 uA, into vss in the first cut); the trim DAC
still steers, since its bits move during the search.

### The front end's gain from passive ratios
The first cut's gain moved 2.13x per injector-nominal electron over the corners, because the pulse was
shaped by two gm's. The front end now takes both of the plan's routes at once: a PMOS follower on
pa_out drives the CR (C1 of 96 cmim units, R1 rhigh), and the preamplifier, the follower and the
shaper's OTA are biased from an rhigh-referenced constant-gm cell (with a start-up that switches itself
off once the cell runs), so every gm-set time constant moves with the shaper's rhigh x cmim. A follower
alone left the gain moving +19/-20 % (Goatrim: design failures). Cf, C1 and CF2 are built of the
injector's unit (1.14 x 1.15 um), so the cmim corner cancels between injector and preamplifier. Gain
per injector-nominal electron on the drawn injector: 42.5 mV/ke- at tt, 41.0 at ss_cold, 40.0 at
ss_hot, 43.3 at ff_hot (noise bench, `signoff sim signoff/goatrim.toml noise --corner C`, commit
after the front end's merge); -6.0 to +1.7 % of tt against the first cut's 2.13x.

### Pole-zero cancellation
40 separate units of the reset PMOS (L = 5 um, as the reset) across C1, gated from a replica of the
follower (vpz) so that they follow the reset through the follower's level shift. 48 units (C1/Cf)
overcompensated; 40 units trimmed on the walk bench leave sh_out within 1 to 19 e- of its baseline 2 us
after 16000 e- at every corner (walk bench, schematic).

### The discriminator's first stage is band-limited
A cmim (5 x 5 um, ~41 fF) across the first-stage outputs, plus ~15 fF of drawn wiring, puts its pole
near 45 ns at tt, tracking rhigh x cmim like the shaper: the disc's own share of the decision noise is
4 to 14 e- at every corner (schematic; 4 to 12.5 e- extracted), against 16 e- at tt in the first cut.
The decision noise is now below the noise at sh_out (the pole filters the front end's noise more than
its pulse), so the plan's sqrt(decision^2 - sh_out^2) has no real value; the share is summed over
the disc's devices. On the schematic k (pulse trip over DC trip) is 0.89 to 0.91; the drawn wiring on
the second and third stages lowers it to 0.63 to 0.81 (signoff/pending).

### The global threshold code is 1
The threshold at trim 16 goes with the total current in the vref-side load, 10 nA x code + 175 nA of
trim at code 16 (7/8 of 200 nA), so the trim current dominates it. With code 12 the pulse threshold at
trim 16 was 1557 e- at tt, 1289 at ss_cold, 1765 at ss_hot and 1897 at ff_hot (latency bench, drawn
disc, trim_dac and injector, injector-nominal electrons). Code 1 puts the calibrated trim codes at 13,
18, 11 and 9 (tt, ss_cold, ss_hot, ff_hot, no mismatch, release at 64 us; clean-clone run of commit
83cbe30). Code 0 was tried: it moved the mismatch
samples' codes up by one (ff_hot's two CI samples from 5 to 6, channel bench) but left the corners'
codes without mismatch where they were, and it put the threshold at trim 0 at the baseline (1 e- at
tt and ff_hot, latency bench), so the bottom of the trim range fires on noise and its k is undefined.
The spread between the corners (1.59x, the first stage's threshold current over its gm, which goes
with the absolute temperature at a fixed tail current, and its lower k at ff_hot) is wider than the
850 to 1150 e- window allows (1.35x), so that row is open (signoff/pending); with the mismatch (about
2.5 codes, one sigma) it also leaves ff_hot's calibrated codes near the bottom of the range
(trim_margin, signoff/pending).

### Trim LSB
About 52 to 60 e- at tt per injector-nominal electron (latency bench, drawn disc) against the plan's
45 e-: the drawn disc's k of 0.77 raises the pulse-referred step. The plan's own estimate is that a
larger LSB costs 3 to 4 e- of trimmed dispersion at this decision noise; one 50 nA unit is the least
the bias block gives the trim DAC, so a smaller LSB needs a change in the drawn trim_dac or disc.

### Start-up
The channel bench ramps the supply and releases reset at 64 us: a system that powers the channel up
releases its reset at least 60 us after the supply is up. The front end's bias settles with a
time constant near 10 us: at tt sh_out is 9 mV from its rest at 12 us, 1.8 mV at 24 us, 0.16 mV at
34 us (channel bench, tt, no mismatch), slower at ss_cold; the slow nodes are M2's gate filter
(RP into CP and the M2 row) and M4's, and the reset replica. Faster filters latched the preamplifier
with pa_out at 0 V (the reset conducts only while pa_out is above `in`, so an `in` that lands above its
operating point drains only through the 10 pA leakage): Goatrim: design failures.

The DACs' bias nodes start near vdd after the ramp and are pulled down by their mirror currents
through the DAC units' gates (about 2 pF each). With one 43 nA unit the trim DAC's ib_trim was still
moving at the release and moved the calibrated threshold between the search and the strobes (the
hits_1060 failure at ss_cold, Goatrim: design failures). The trim DAC's bias is now four units into
four times the diode units (12 of them in the bias block, beside the DAC's own 4): the unit current is
unchanged and ib_trim settles by about 20 us at ss_cold (a scratch start-up deck with the bias nodes
probed, mismatch seed 1). The threshold DAC keeps one unit: at the global code 1 a single unit of it
is set, about 5 % of the threshold at trim 16, and it is within a few per cent of its current by the
release.

With ib_trim fast, the threshold still drifted between the search and the strobes with the release at
44 us: at ss_cold (CI's sample 2 of this netlist order) the disc's first-stage output at rest moved
-0.3 mV/us at 45 us and -0.07 mV/us at 66 us (sh_out rising against vref as the preamplifier's bias
filters settle, and the first stage's loads with it), about 35 e- between the search's first
decision and the strobes, and 2 of 4 strobes at 1053 e- hit. The release moved to 64 us, where the
same drift over the 20 us from the first decision to the last strobe is about 10 e-. It costs every
channel run 20 us of quiet simulation.

### The bias start-up
The constant-gm cell starts through MSU, which pulls the cell's PMOS diode down while su is high.
su is pulled up by MSP, a PMOS on the iref mirror's gate at four times a unit's length (about 12 nA),
and pulled down by MSN, four units mirrored from the cell (twice its current), so that a running cell
holds su at 2 to 13 mV at every corner and crossing. A 0.7 pF MOS capacitor from vdd (MSK) lifts su
with the supply ramp, so that the cell starts within the ramp even where its own leakage has begun to
lift nb1 (ff, 70 C), which would otherwise let MSN hold su down while the cell crawls up. The first
pull-up, a 0.15/100 um PMOS with its gate at vss, carried as much as the pull-down at -30 C and
1.32 V, and the loop relaxed (Goatrim: design failures). The start-up bench (`startup`) ramps the
supply with the logic held and checks sh_out's settling, its peak to peak after 64 us, su and pa_out.

### The threshold after calibration
At a frozen code the trip is the threshold current over the first-stage pair's gm. With the tail and
the DAC units from iref it went with 1/sqrt(mobility), about +4.5 e- a kelvin at tt. One of the
disc's two tail units now comes from the constant-gm cell (MNDG), so the pair's gm rises with
temperature, and one cell unit is taken off the trim DAC's four iref units (MPM), so that the trim
current falls as the cell's current rises. The drift bench (`drift`, pulse thresholds at -30, 27
and 70 C and at +-5 % supply in one deck) reads 0.84 e- a kelvin at tt and 28 e- for a 5 % supply
step (by hand at commit 9e63aeb). Since the cell's current goes as T/R, the threshold at trim 16 now
follows the rhigh corner by about +-12 %: 1009, 1037, 1155 and 862 e- at tt, ss_cold, ss_hot and
ff_hot (latency bench), against 1116, 890, 1266 and 1413 e- before. The trim LSB at tt is 50 e-.

## Start-up logic

goatrim_ctrl runs on the bench's 10 MHz clock through one gate at its entrance, so that after
cal_done the clock reaches a single cell input and nothing behind it moves. The reset synchroniser,
a new two-flop en synchroniser, the sequencer and the disc capture all sit behind the gate. The
search keeps its cadence of 18 cycles a bit and 100 cycles from release to cal_done, and adds one
repeated bit when a stray disc edge is seen.

### Clock gate

The gate is the kit's sg13g2_and2_1, placed by name in the RTL (`clock_gate`, under SYNTHESIS). Its
enable `run` is the inverse of `stopped`, a flop clocked on the gated clock's falling edge that takes
cal_done. The enable therefore changes only while clk is low, and once it falls no edge reaches its
flop again, so it stays static with no latch toggling beside it. Reset clears `stopped`
asynchronously, which reopens the gate. clk drives the bottom NMOS of the cell's NAND stack, whose
inner node has no path to vdd while the enable is low.

| signal | clocked by | reset (rst_n low) | after cal_done |
|---|---|---|---|
| stopped | falling edge of gclk | 0, asynchronously | 1, static |
| run (gate enable) | from stopped | 1 | 0, static |
| gclk | clk & run | follows clk | 0 |

Two flow settings keep the gate at the entrance. Synthesis otherwise folded `clk & !stopped` into a
nand2b and an inverter, and the flow's clock-inverter repair then cloned the inverter once a flop, so
the NAND drove 30 inverters and no tree was built. With the AND cell placed by name, the tree
builder is given its root (`CTS_ARGS ... -clk_nets gclk`), because left to find its roots it skips
clk (one sink) and then crashes on the gated net below it. In the routed block clk has exactly one
sink, clock_gate/B, and the tree (clkbuf_0_gclk and eight leaf buffers) starts behind the gate.

The channel deck holds the gate as transistors: the kit's SPICE netlist of sg13g2_and2_1 on the
channel's vdd, driven by the bench's clock (through 1 kohm, 1 ns edges) and by the RTL's own `run`,
which the cosim wrapper brings out as an eleventh output bit. Its output is loaded with the routed
gclk net, 10.0 fF of wire in the flow's SPEF plus the tree root's input (sg13g2_buf_4, 3.7 fF in the
typical Liberty), and clk with its 9.3 fF of wire. The RTL keeps its own gclk for the function, and
clock_edges counts edges of either gclk. The bench's clock reaches the cell only from 1 us before
the power window (74.4 to 75 us) to its end, gated in the digital domain: with the clock on it
throughout, every edge was an analog corner for the transient and a channel run took about 13
minutes instead of 2.5 (clean-clone run of commit e58f1e4). The cell comes after goatrim_afe in
the deck, so with the kit's draws following the netlist's order a seed should still draw the same
chip in the channel, offsets and model benches; the two tt samples' power agrees with the figures
recorded before the cell was added to 0.001 uW.

After calibration the gate draws 0.0005 uW from vdd on its own, and 0.35 uW while the clock
passes it (a hand deck of the cell alone at tt with the channel deck's drive and loads). The channel
deck prints its share as logic_power_uw, read through a 0 V source in the cell's supply. The channel
at tt gives power_uw 15.91 and 15.39 uW for the two mismatch samples of CI and 14.94 uW without
mismatch (`signoff sim signoff/goatrim.toml channel --corner tt -j 2 --out build/s_ch_tt`), against
15.91 and 15.39 uW recorded in the README before the logic was counted. That run came before the
0 V source was added; the run without mismatch repeated with it (`--samples 0`) gives power_uw
14.94 uW and logic_power_uw 0.0005 uW. The rest of the routed block only leaks after
calibration, and the channel deck does not hold it. As a cross-check, report_power on the routed
block (`RESULTS=build/flow/results/ihp-sg13g2/goatrim_ctrl/base openroad -no_init -exit
flow/power.tcl`: typical Liberty, 6_final.odb with its SPEF, inputs static, the clock at 100 ns,
the gate closed) gives 0.036 uW, all of it leakage of the 197 cells. The clock's wire and the
gate's input pin are charged by the bench's clock, not from the block's supply. With the gate open,
as during calibration, it gives 22.4 uW.

### en synchroniser and sequencer

en goes through two flops on gclk, reset asynchronously with the reset synchroniser, so a raised en
starts the search three edges later, as the reset release does. The sequencer keeps its two-bit
binary code, in which every state is used and has an exit; the flow runs synthesis with `-nofsm` so
that it is not re-encoded one-hot. The flow bench runs the routed netlist (6_final.v with the kit's
cell models, Icarus) after the route: the reset test, then 16 searches with en raised at every 10 ns
of the clock's period after release and on both clock edges, then 5 us after cal_done with the
clock running and every other input static, in which every net and cell pin is dumped and counted.
In a copy of the netlist with the gate's enable tied high, the same runs count 98 moving nets and
pins and fail all 16 en cases (by hand), so the count does see a running tree.

| figure (flow bench, gate level) | value |
|---|---|
| gate_unknown_outputs | 0 |
| gate_en_failures | 0 of 16 |
| clock_port_sinks | 1 (clock_gate.B) |
| toggles_after_done | 0 |

These come from `NUM_CORES=1 signoff sim signoff/goatrim.toml flow --out build/s_flow`, which routes
with no violation and gives setup slack 49.15 ns (slow) and 49.67 ns (fast) and hold slack 0.276 ns
(slow) and 0.116 ns (fast). The worst hold path is now en_meta to en_sync. OpenSTA infers no
clock-gating check on the AND cell, so the enable's timing rests on its construction: it changes a
flop delay after the gated clock falls and has the 50 ns low phase to settle. The logic bench
(`signoff sim signoff/goatrim.toml logic --out build/s_logic`) adds ten cases with en raised at
every 10 ns of the clock's period, all passing, and its failures stay at 0.

### Capture window and repeat

disc clocks a flop that toggles on each rising edge (held after cal_done), so a narrow pulse is never
missed by sampling. The toggle and disc's level each pass two flops into gclk, and an edge is seen two
to three cycles after it happens. An edge seen at cycles 12 to 16 of the bit, which is an edge 0 to
500 ns after the plate falls at cycle 9, or disc high in those cycles, counts as the test charge. Any
other edge in the bit, with the plate up or after the window, is a stray, and the bit is repeated
with the same code, once per calibration. With one repeat cal_done comes 118 cycles after the first
edge in IDLE, 11.95 us after release.

The window comes from the latency of the test charge's edge. The latency bench gives the delay at
1/2 LSB over the trim-16 threshold; the same deck run by hand in each run's folder adds a charge
1.5 e- over that threshold (the longest, where the search's last bits sit) and 1000 e- at trim 0
(the shortest, the largest overdrive a test charge can have). The plate itself settles within 50 ns
(inject bench).

| corner | 1000 e- at trim 0 (ns) | 1/2 LSB over thr16 (ns) | 1.5 e- over thr16 (ns) |
|---|---|---|---|
| tt | 125 | 220 | 250 |
| ss_cold | 167 | 300 | 348 |
| ss_hot | 161 | 269 | 312 |
| ff_hot | 94 | 163 | 190 |
| ss_cold_bcs | 229 | 241 | 278 |

The window (0 to 500 ns) leaves 94 ns below the shortest and about 100 ns above the longest with
the plate's settling. The commands: `signoff sim signoff/goatrim.toml latency --corner C -j 1 --out
DIR` at the five corners, then the hand deck (the run's run.sp up to its control section, with two
transients of 1.4 us) at each.

A detector charge inside the window cannot be told from the test charge, so it still moves a bit
whose test charge would not fire. The logic bench measures how often: 250 searches, each with one
charge of 2000 to 8000 e- at a random time in one bit (the bits in turn, a fixed seed), a random
offset within +-450 e- and no noise. 219 of 250 (0.876) end on the code of the same search without
the charge, and every one of the 31 misses has its charge in the window; every search finishes
within 12 us. The landed logic took edges over 600 ns of the bit. On transistors, the
channel_charge bench (the channel deck's set-up at tt) calibrates twice: once clean, and once with a
4000 e- detector pulse 450 ns after bit 4's plate falls.

The pulse's disc edge comes 569 ns after the fall, so bit 4 is repeated: cal_done comes 11.95 us
after the second release against 10.15 us after the first, and both calibrations end at trim code 15
(`signoff sim signoff/goatrim.toml channel_charge --corner tt -j 1 --out build/s_charge`, rows
charge_in_calibration and charge_cal_time). With the landed logic, which took edges up to 600 ns
after the fall, the same pulse would have kept bit 4 (not rerun here).

### The channel with this logic

The channel bench was run on the final RTL at tt, ss_cold and ff_hot, two mismatch samples and the
nominal chip each (`signoff sim signoff/goatrim.toml channel --corner C --samples 2 -j 2 --out DIR`;
at tt without `--samples`, which the tt rows set to 2). Every hit row is met (4 / 0 / 4 / 0), and
cal_time is 10.15 us, with early_hits, trim_moves, clock_edges and stray_hits all 0 in every run.
logic_power_uw is below the transient's resolution at ss_cold, where it reads a few 1e-5 uW either
side of zero. The power row judges tt alone. The tt samples ran before the 0 V source was added.

| corner | run | trim code | power_uw | logic_power_uw |
|---|---|---|---|---|
| tt | sample 1 / 2 | 19 / 15 | 15.91 / 15.39 | not printed |
| tt | nominal | 15 | 14.94 | 0.0005 |
| ss_cold | sample 1 / 2 | 19 / 15 | 8.42 / 8.07 | about 0 |
| ss_cold | nominal | 15 | 7.77 | about 0 |
| ff_hot | sample 1 / 2 | 24 / 18 | 30.05 / 29.20 | 0.0059 / 0.0047 |
| ff_hot | nominal | 19 | 28.58 | 0.0060 |

The model bench's decks take the same cosim library and were given the new output bit. At tt
without mismatch it runs and gives trim code 15 on the transistors and 16 on the model, trim_diff_lsb
1 (`signoff sim signoff/goatrim.toml model --corner tt --samples 0 -j 1`); its samples and the
other corners were not rerun.

## The model

The Verilog-A front end (model/, compiled by OpenVAF, continuous-time only) is four models joined in
model/goatrim_model.spice: goatrim_fe, charge drawn out of `in` to sh_out (a gain, the preamplifier's
rise, the CR differentiator with its undershoot term, two integrator poles, the baseline with the
leakage's own shift taken out, and the pole-zero residue with its time constant); goatrim_disc, V1 as
a tanh gain with two poles (the first stage's band limit), then a smooth decision stage (tanh with
its own pole) with the trip offset and hysteresis, disc out at 0..vdd; goatrim_trim, V1's measured
rest at each of the 32 codes and `half` as its own step; goatrim_inj, C_inj times the plate's step
between the taps. The model bench (benches/model_bench.py, one run a corner and sample) extracts the
parameters on goatrim_afe instantiated as in the channel deck (benches/model_extract.sp: one DC sweep
of all 32 codes, half, and the disc's trip and fall at trim 0; one transient with a detector pulse,
an injector hole and electron pair, and bisection trials of the pulse threshold at trim 4 and 16 in
the search's own cadence), fits them (benches/model_fit.py), calibrates the transistors of the same
sample from their operating point (benches/model_cal.sp, the same RTL through d_cosim, stopping at
cal_done) and the model with the same RTL (benches/model_deck.sp, then 4 strobes at the 1060 e- code
and 4 at the 940 e- code), and prints both trim codes and their difference (model_trim). The same
chip: at tt the extraction's V1 rests agree with the offsets bench's to 0.3 uV. The fit scales the
first stage's pulse gain by a factor (1.06 to 1.18) so that the pulse thresholds at trim 4 and 16 are
met together; at ff_hot they are still 17 to 21 e- off.

## The offsets bench at the other corners

`make offsets-corners` at commit 9201d86 (256 samples each, drawn core, the bias of 2/16 um units;
the tt figures come from CI's run in the README). Thresholds in injector-nominal electrons;
"noiseless" is the search without decision noise.

| corner | untrimmed mean / sigma | trimmed mean / sigma | noiseless trimmed sigma | codes | saturated | decision noise | LSB | power mean / sigma |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1028 / 103 | 1000 / 39 | 16 | 8 to 19 | 0 | 39 | 55 | 7.69 / 0.20 uW |
| ss_hot | 1141 / 119 | 999 / 47 | 16 | 6 to 18 | 0 | 48 | 55 | 12.27 / 0.24 uW |
| ff_hot | 843 / 132 (255 samples) | 1002 / 47 | 12 | 8 to 29 | 0 | 59 | 39 | 27.47 / 0.52 uW |

At ff_hot sample 236 gives no value: its disc already fires at trim 16 with the coarse sweep's least
current (0.25 nA), so its trip lies below the sweep's range and the bench stops with an error, as it
should. The bias of 2/16 um units narrowed the spread before trim at ff_hot from 298 to 132 e-
(commit 8c89e2a against 9201d86) and left no sample saturated; the noiseless trimmed sigma is now
about an LSB over the square root of 12 at every corner (16, 16 and 12 e- against 16, 16 and 11).

## Crossings

The four sign-off corners put the only cold one at the low supply. At -30 C with 1.2 V or more the
first bias relaxed (Goatrim: design failures, "Operating range: the bias start-up"), so the front end
is now run over a grid of crossings: tt, ss and ff at -30 C with 1.2 and 1.32 V and typical, bcs and
wcs passives, and four crossings of the hot and low-supply sides. A crossing is named
PROCESS_SUPPLY_TEMPERATURE_PASSIVES (ff_132_cold_wcs is ff, 1.32 V, -30 C, wcs passives); `make
crossings` writes the scratch configuration (scripts/crossings_toml.py) and runs each block's
shortest bench there.

Gain, phase margins, peaking and power come from `make crossings CROSS_BENCHES="startup noise loop"`
at commit 97aaa89 (the start-up's first fix); the start-up columns come from the start-up bench on
the circuits of commit e1e2023 (kick capacitor, the bias of the threshold drift). The gain row's
bounds are 38.3 to 46.8 mV/ke-. Power is the noise bench's supply power at rest (trim 16, no logic).

| crossing | gain mV/ke- | pm / shaper pm deg | peaking ns | power uW | sh_out p-p mV | settled us | su mV | pa_out - vref mV |
|---|---|---|---|---|---|---|---|---|
| tt_120_cold_typ | 41.8 | 64.9 / 74.6 | 110 | 11.9 | 0.0456 | 33.1 | 4.8 | 170 |
| tt_120_cold_bcs | 40.5 | 66.4 / 70.4 | 84 | 14.5 | 0.0088 | 25.5 | 3.6 | 167 |
| tt_120_cold_wcs | 42.4 | 63.6 / 78.7 | 137 | 10.4 | 0.1234 | 40.3 | 6.0 | 175 |
| tt_132_cold_typ | 43.5 | 64.0 / 74.8 | 106 | 13.8 | 0.0433 | 32.5 | 5.5 | 239 |
| tt_132_cold_bcs | 42.3 | 65.4 / 70.5 | 81 | 16.9 | 0.0077 | 24.8 | 4.2 | 236 |
| tt_132_cold_wcs | 44.2 | 62.7 / 79.2 | 132 | 12.1 | 0.1162 | 39.9 | 7.0 | 243 |
| ss_120_cold_typ | 40.5 | 64.7 / 74.8 | 111 | 11.4 | 0.048 | 33.7 | 3.7 | 151 |
| ss_120_cold_bcs | 39.4 | 66.2 / 70.7 | 85 | 13.8 | 0.0088 | 26.0 | 2.8 | 148 |
| ss_120_cold_wcs | 41.1 | 63.3 / 78.8 | 139 | 10.0 | 0.1277 | 40.8 | 4.7 | 156 |
| ss_132_cold_typ | 42.5 | 63.7 / 75.1 | 107 | 13.4 | 0.0436 | 32.9 | 4.0 | 219 |
| ss_132_cold_bcs | 41.2 | 65.2 / 70.8 | 82 | 16.2 | 0.0079 | 25.4 | 3.0 | 216 |
| ss_132_cold_wcs | 43.1 | 62.4 / 79.4 | 134 | 11.7 | 0.1176 | 40.2 | 5.0 | 223 |
| ff_120_cold_typ | 43.0 | 64.7 / 74.4 | 108 | 12.3 | 0.0421 | 32.3 | 7.5 | 181 |
| ff_120_cold_bcs | 41.6 | 66.0 / 70.1 | 83 | 15.0 | 0.0079 | 24.8 | 5.6 | 179 |
| ff_120_cold_wcs | 43.6 | 63.5 / 78.6 | 134 | 10.7 | 0.1146 | 39.5 | 9.5 | 184 |
| ff_132_cold_typ | 44.6 | 63.8 / 74.7 | 104 | 14.2 | 0.0386 | 31.9 | 9.5 | 251 |
| ff_132_cold_bcs | 43.3 | 65.0 / 70.2 | 80 | 17.4 | 0.007 | 24.2 | 7.0 | 250 |
| ff_132_cold_wcs | 45.3 | 62.6 / 79.1 | 130 | 12.4 | 0.1077 | 39.2 | 12.2 | 253 |
| ff_108_hot_typ | 39.9 | 69.5 / 75.6 | 92 | 16.2 | 0.0107 | 29.3 | 5.9 | 25 |
| ff_132_hot_wcs | 44.6 | 66.1 / 80.4 | 108 | 18.5 | 0.0417 | 34.9 | 12.6 | 162 |
| tt_132_room_typ | 42.8 | 65.0 / 75.3 | 95 | 17.5 | 0.0229 | 30.5 | 5.4 | 213 |
| ss_108_cold_bcs | **37.2** | 67.4 / 70.7 | 89 | 11.6 | 0.0083 | 26.2 | 2.7 | 91 |

Every crossing is quiet after the ramp (sh_out within 0.13 mV peak to peak from 64 to 80 us, settled
by 41 us, su at most 13 mV), and the preamplifier's phase margin is at least 62.4 deg. The gain stays
within the row's bounds everywhere but at ss_108_cold_bcs (37.2 mV/ke-, -9.6 % of tt's 41.1): the
shaper's OTA and the follower run on the constant-gm cell's current, which is 14 % lower at 1.08 V
than at 1.32 V there, and each carries part of the gain (16 % more shaper current gave 4 %, 16 % more
follower current 3 %, by hand). That crossing is the project's own corner `ss_cold_bcs`, with the
channel's hit and settling rows. The start-up, gain and phase-margin rows also run at 1.32 V and
-30 C with each corner's process and passives (`at` rows).

The channel bench at crossings, two mismatch samples each (`signoff sim build/crossings.toml channel
--corner C --samples 2`, drawn core; ff_132_cold_typ and tt_132_cold_typ on the circuits of commit
e1e2023, the other four on those of commit cce3cd6):

| crossing | calibration codes | trim codes | hits 1060 / 940 / 1600 / 500 | power uW | sh_settle us |
|---|---|---|---|---|---|
| ff_132_cold_typ | 80, 82 | 18, 21 (18 without mismatch) | 4 / 0 / 4 / 0 both | 14.2 to 14.8 | |
| tt_132_cold_typ | 82, 85 | 17, 22 (18 without mismatch) | 4 / 0 / 4 / 0 both | 13.8 to 14.4 | |
| tt_120_cold_typ | 88, 85 | 21, 16 | 4 / 0 / 4 / 0 both | 12.3, 11.8 | 34.8, 36.5 |
| ss_132_cold_typ | 87, 84 | 21, 17 | 4 / 0 / 4 / 0 both | 13.9, 13.3 | 34.3, 36.7 |
| tt_132_room_typ | 95, 93 | 20, 16 | 4 / 0 / 4 / 0 both | 18.5, 17.9 | 31.6, 33.5 |
| ff_108_hot_typ | 108, 106 | 19, 16 | 4 / 0 / 4 / 0 both | 17.3, 16.8 | 30.1, 31.4 |

After the power change (commit 0b4752a: the bias of 2/16 um units, 25 fold units, 17 shaper tail
units, the clock gate cell in the deck) the channel bench ran again at ff_132_cold_typ with two
samples: 4 / 0 / 4 / 0 both, trim margins 14 and 11, sh_settle 22.7 and 23.6 us, 12.8 and 13.4 uW,
clock_edges 0. The other crossings were not rerun after that change.

The power row binds tt at 1.2 V and 27 C only; the datasheet gives the power at the other corners and
crossings. At ff_108_hot_typ pa_out rests only 25 mV above vref, and 49 mV at ss_hot, under the plan's
0.15 V for the pole-zero device; the walk bench's recovery rows still hold at ss_hot, and the channel's
hits hold at ff_108_hot_typ.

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
