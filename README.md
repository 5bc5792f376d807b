# Goatrim

Goatrim is a binary readout channel for a thin-sensor pixel or strip tracker, on IHP SG13G2 (sg13_lv
devices), 1.2 V, about 14.5 uW. A charge-sensitive preamplifier, a CR-RC shaper and a continuous-time
discriminator turn a detector pulse into a hit. After reset the channel calibrates its own threshold:
an on-chip injector fires a calibration charge of about 1000 e- once per bit, and start-up logic in
SystemVerilog searches a 5-bit trim DAC by successive approximation, then freezes the code and stops
its own clock.

The front end's gain comes from passive ratios and holds within -10 to +6 % of tt's over the corners
and the cold crossings, its constant-gm bias starts from the supply ramp and turns its start-up off at
every corner and crossing run, the frozen threshold drifts 0.84 e- a kelvin, a pole-zero device
cancels the reset's tail, the discriminator's first stage is band-limited, and the
discriminator, the trim DAC and the injector are drawn in Magic and simulated extracted in the
channel. A Verilog-A model of the front end, fitted per corner and mismatch sample, calibrates with the
same RTL as the transistors (its comparison, model_trim, is pending since the last bias change); the start-up logic has a self-checking bench, a reset test
and a routed layout from the kit's stock OpenROAD flow. The datasheet is doc/datasheet.md; results
and open items below.

## Block diagram

```
                 +-------+ pa_out +--------+ sh_out +-----------+ disc +--------------+
 in o--+-------->|  csa  |------->| shaper |------->|   disc    |----->| goatrim_ctrl |--> hit
       |         +-------+        +--------+ vref ->| ith itrim |      | SAR search   |--> trim[4:0]
  Cinj =                                            +--^-----^--+      | hit capture  |--> cal_done
       |    +------------+ tap_hi +------------+       |     |         | clock gate   |<-- clk rst_n
       +----| inj_switch |<-------| cal_ladder |  +----+--+ +-+--------+ +--+---+----+<-- en strobe
            |            |<-------| 256 rhigh  |  |thr_dac| |trim_dac |<---+   |
            +-----^------+ tap_lo +-----^------+  +---^---+ +---------+  trim, half
                  |                     |             |                      |
                  +-------- inj --------|-------------|----------------------+
 pins:                              cal[7:0]       thr[5:0]
 iref o--> bias: unit mirrors for every block, vref = vdd/4, I_lad = 100 nA
```

Electrons leave `in`: `in` steps down, `pa_out` up, `sh_out` down from vref; `disc` is high while
sh_out < vref - V_th. The injector's plate falls from tap_hi to tap_lo to inject electrons.
The leaves are xschem schematics in `cells/`; `spice/goatrim_afe.spice` joins them; the start-up logic
is `rtl/goatrim_ctrl.sv`, co-simulated in ngspice through d_cosim and Verilator.

## Results

Run: `.ci/run` (the README's `make test`) from a clean clone with an empty HOME, commit 54d4b95, on
this machine (8 cores), nothing else running, 1868 s (31 minutes, over the 30-minute aim) from start
to verdict: disc, trim_dac and inj_switch SIGNOFF PASS; the channel's configuration SIGNOFF OPEN, every
failing row on the pending list. The figures below are those of the run of commit e58f1e4, whose
circuits are the same; the channel's power in it was measured with the clock on the gate cell
throughout, which only slowed the run (49.5 minutes), and the later run gives the same rows. Both planted
faults of the configuration were caught. Five corners: the four of the specification and the
project's own ss_cold_bcs (ss, 1.08 V, -30 C, bcs passives); the drawn disc, trim_dac and inj_switch
extracted in the channel; two fixed-seed mismatch samples per corner for the channel rows. Figures
from the run's build/signoff/goatrim/spec/values.csv; worst over corners and samples.

| row | limit | worst | where |
|---|---|---|---|
| enc | at most 120 e- (project: 75 everywhere, 50 at tt) | 67.7 e- (61.7 at tt: unmet) | ff_hot |
| hits_1060 / hits_940 | 4 of 4 / 0 of 4 | 4 / 0 | every corner and sample, ss_cold_bcs included |
| hits_1600 / hits_500 | 4 / 0 | 4 / 0 | every corner and sample, ss_cold_bcs included |
| power, analog and the logic's clock gate | at most 16 uW | 14.78 uW | tt, sample 2 (14.23 sample 1); the gate's share 0.0005 uW (channel bench, tt, by hand on the mended deck) |
| power of 256 mismatch samples, analog | project: at most 15.7 uW | 15.41 uW | tt sample 68 (offsets bench) |
| cal_time | at most 12 us | 10.15 us | every run |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | RTL |
| flow_violations / setup / hold slack | 0 / at least 0 ns | 0; setup 49.15 (slow) and 49.67 ns (fast); hold 0.276 (slow) and 0.116 ns (fast) | routed start-up logic, 5 % derate |
| routed logic: reset, en at 16 phases, clock port sinks, toggles after cal_done | project: 0 / 0 / 1 / 0 | 0 / 0 / 1 / 0 | 6_final.v in Icarus |
| detector charge in calibration | project: code unchanged | 219 of 250 random charges (logic bench); -1 at tt in the channel (unmet) | |
| threshold drift at trim 16 (drift_k) | project: at most 1 e-/K | 0.84 e-/K | tt, -30 to 70 C |
| threshold step for +-5 % supply (supply_drift) | project: at most 30 e- | 28.1 e- | tt |
| start-up: sh_out peak to peak after 64 us | project: at most 1 mV | 0.015 mV | ss_cold (also at 1.32 V, -30 C at each corner) |
| start-up: sh_out settled | project: by 63.5 us | 31.3 us | ss_cold |
| calibrated trim codes (trim_margin) | project: at least 6 from either end | 3 (unmet) | ss_cold_bcs sample 1; 6 to 15 elsewhere |
| sh_out settled in the channel | project: by 63.5 us | 32.2 us | ss_cold, sample 2 |
| qinj_actual | reported | 1056 to 1302 e- | ff_hot to ss_cold |
| gain per injector-nominal electron | project: 38.3 to 46.8 mV/ke- | 37.7 (unmet at ss_cold_bcs) to 43.2 mV/ke- (41.1 at tt) | ss_cold_bcs; 43.2 at tt, 1.32 V, -30 C |
| peaking | project: at most 100 ns at tt, 160 everywhere | 98.5 ns at tt, 141.5 ns | ss_cold |
| loop phase margin, preamplifier / shaper | at least 60 deg | 64.1 (ss_cold at 1.32 V, -30 C) / 71.3 deg | |
| walk (stretch) | at most 30 ns | 34.3 to 94.0 ns (unmet) | ss_hot worst |
| recovery 2 us after 16000 e- | project: 30 e- | 14.8 e- | ss_hot |
| threshold at trim 16 (thr16_window) | project: 850 to 1150 e- | 852 to 1385 e- (unmet at ss_cold_bcs) | latency bench |
| trim range up / down from 16 | at least 390 / 350 e- | 572 / 541 e- | ff_hot / ss_cold_bcs |
| latency at 1/2 LSB | at most 550 ns | 297 ns | ss_cold |
| disc k at trim 8 / 24 | project: 0.8 to 1 | 0.625 / 0.706 (unmet) | ss_cold_bcs / ff_hot (extracted disc) |
| ladder_dnl / inject_settle | at most 0.5 LSB / 50 ns | 0.129 LSB / 17.3 ns | |

The offsets bench in the same run, 256 samples at tt, every sample measured: thr_sigma_untrimmed
113.0 e-, thr_sigma_trimmed 42.0 e-, none saturated. The trimmed sigma includes the search's decision
noise (one injection per bit). The other corners (`make offsets-corners`, commit 9201d86) are in the
design notes, section "The offsets bench at the other corners".

![The channel at tt](doc/channel_tt.png)

The channel at tt (channel bench, no mismatch, drawn core, circuits of commit 83cbe30, the final
circuits; drawn by `scripts/plot_channel.py`, which needs matplotlib): the supply ramps, reset is
released at 64 us, the search moves the trim code from 16 to 13 in five injections, then the strobes
at 1056 e- hit and those at 946 e- don't, and the detector pulses of 1600 e- hit and those of 500 e-
don't.

Layouts (`make layout-png`, scripts/plot_layout.py): doc/layout_disc.png, doc/layout_trim_dac.png,
doc/layout_inj_switch.png; the routed start-up logic (`make flow-png`): doc/flow_goatrim_ctrl.png.

Design notes, departures from the plan and the benches' methods: Goatrim: design notes. Failures met
and their fixes: Goatrim: design failures. Every case of the design reviews with its status: Goatrim:
review table.

## Use

Tools the project needs, on PATH: `signoff` (the project's sign-off; only **SIGNOFF PASS** is signed
off), ngspice 45 (with d_cosim), OpenVAF, xschem, Verilator, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, make, python3 with numpy and pytest,
and `$PYTHON_EXE` with KLayout's module; the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`. The plots
(`make histograms`, `make datasheet-plots`) also need matplotlib. `.ci/run` installs the Python and
system packages it uses and fails with a message when a tool or the kit is missing.

Run the channel at the typical corner (netlists, the co-simulation library, then the channel bench;
it prints the calibration codes and charges, the final trim code, the hit counts and the power):

    make sim

Run the tests (everything CI runs: netlists, co-simulation library, the layouts, the unit tests of
the benches' scripts, the pending list, then `signoff run` on every configuration in signoff/: the
drawn disc, trim_dac and inj_switch, then the channel's, with the model, the logic's bench, its reset
test and its flow):

    make test

`signoff` judges the project: each configuration's last line is its verdict, and only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that all that failed is on the pending list. Parts of the
specification that are not built yet stand in `signoff/pending` under keys with no colon; signoff
does not judge those, so a PASS or OPEN verdict says nothing about them.

Outside CI: `make offsets-corners` (the offsets bench's 256 samples at the other three corners),
`make offsets-overdrive` (benches/offsets_overdrive.csv, the pulse overdrive for the offsets bench,
from the latency and offsets benches), `make histograms` (doc/threshold_histograms.png),
`make datasheet-plots` and `make datasheet RUN="..."` (the datasheet's curves and its table of rows
from the last `make test`), `make flow-png`, `make crossings` (each block's shortest bench at the
supply, temperature and passive crossings beyond the four corners).

## Open items

`signoff/pending`, printed by `make test`, lists every unmet row with its figure and the parts that
are not built: ENC at tt 60.7 e- against the plan's 50 (out of reach within 16 uW, three attempts);
the threshold at trim 16 at ss_hot (1155 e- against at most 1150); the trim margin at the project's
corner ss_cold_bcs (code 4 against at least 6); the gain at ss_cold_bcs (37.2 mV/ke- against at
least 38.3); model_trim, not measured in 5 of the model bench's 8 runs since the bias change;
k on the drawn disc under 0.8 (its wiring slows the second and third stages); the
model's planted fault, caught by hand but not wired, since it would rerun the model bench eight
times. Also open and not a row: walk (stretch); at ff_hot a channel at trim 0 that has fired once may
stay high at rest; pa_out rests only 49 mV above vref at ss_hot and 25 mV at ff, 1.08 V, 70 C, under
the plan's 0.15 V for the pole-zero device (Goatrim: design failures, Goatrim: design notes).

**CI time.** The target is 30 minutes on a quiet 8-core machine; the run above is over it. The
offsets bench, half of the work, now takes about 10 s a sample on one core instead of 25 s
(Goatrim: design failures, "The offsets bench").

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf schematics (xschem), each size with its reason beside the device |
| spice/ | goatrim_afe, the level above the leaves |
| rtl/ | start-up logic and its d_cosim wrapper |
| layout/ | Magic Tcl scripts of disc, trim_dac and inj_switch; rhigh_layers.py, the disc's GDS post-step |
| benches/ | ngspice decks: channel, noise, loop, startup, drift, walk, thresh, latency, inject, ladder, offsets, the model's (model_extract, model_deck, model_cal) and the drawn blocks' own; thr_code.inc, the global threshold code; channel_post.py, offsets_post.py, model_fit.py and model_bench.py, their measurements; offsets_overdrive.csv (generated by `make offsets-overdrive`) |
| model/ | the Verilog-A front end (OpenVAF): goatrim_fe, goatrim_disc, goatrim_trim, goatrim_inj, joined in goatrim_model.spice |
| flow/ | the start-up logic through the kit's stock OpenROAD flow: config.mk, constraint.sdc, run.sh (which also runs tests/gate/ on the routed netlist); power.tcl, report_power of the routed block after cal_done |
| scripts/ | crossings_toml.py (the crossings' scratch configuration), plot_channel.py, plot_layout.py, plot_datasheet.py, histograms.py, datasheet_rows.py, offsets_overdrive.py |
| tests/ | pytest tests of the scripts; tests/logic/, the logic bench (Verilator); tests/reset/, the reset test (Icarus); tests/gate/, the routed netlist's reset, en and toggle runs (Icarus); tests/faults/, the planted faults |
| signoff/ | the channel's configuration and the drawn blocks', the locked limits files, the pending list |
| doc/ | the datasheet, design notes, design failures, review table, the plots |
