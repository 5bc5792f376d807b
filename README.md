# Goatrim

Goatrim is a binary readout channel for a thin-sensor pixel or strip tracker, on IHP SG13G2 (sg13_lv
devices), 1.2 V, about 15 uW. A charge-sensitive preamplifier, a CR-RC shaper and a continuous-time
discriminator turn a detector pulse into a hit. After reset the channel calibrates its own threshold:
an on-chip injector fires a calibration charge of about 1000 e- once per bit, and start-up logic in
SystemVerilog searches a 5-bit trim DAC by successive approximation, then freezes the code and stops
its own clock.

The front end's gain comes from passive ratios and holds within -6 to +2 % over the corners, a
pole-zero device cancels the reset's tail, the discriminator's first stage is band-limited, and the
discriminator, the trim DAC and the injector are drawn in Magic and simulated extracted in the
channel. A Verilog-A model of the front end, fitted per corner and mismatch sample, calibrates to the
transistors' trim code with the same RTL; the start-up logic has a self-checking bench, a reset test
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

Run: `.ci/run` (the README's `make test`) from a clean clone with an empty HOME, commit 2a215fa, on
this machine (8 cores), nothing else running: disc, trim_dac and inj_switch SIGNOFF PASS; the
channel's configuration took 2264 s and ended SIGNOFF FAIL only because 2 of the offsets bench's 256
samples (tt samples 34 and 230) found no operating point, so its two sigma rows were not measured
(fixed at commit 238ff75, itl2 back to 400; that run is below); every other failing row is on the
pending list, and both planted faults of the configuration were caught (37 s). The whole `.ci/run`
took 2355 s (39 minutes), over the 30 asked for (see "Open items"). Drawn disc, trim_dac and inj_switch
extracted in the channel; two fixed-seed mismatch samples per corner for the channel and model rows.
Figures read from the run's folders (build/signoff/goatrim/spec/values.csv and the logs). Worst value
over corners and samples.

| row | limit | worst | where |
|---|---|---|---|
| enc | at most 120 e- (project: 75 everywhere, 50 at tt) | 66.6 e- (60.7 at tt: unmet) | ff_hot |
| hits_1060 / hits_940 | 4 of 4 / 0 of 4 | 4 / 0 | every corner and sample |
| hits_1600 / hits_500 | 4 / 0 | 4 / 0 | every corner and sample |
| power | at most 16 uW | 15.70 uW | tt, sample 1 (15.57 sample 2, 15.14 without mismatch) |
| cal_time | at most 12 us | 10.15 us | every run |
| model_trim | at most 1 LSB | 0 (model and transistors: 11/10, 17/14, 9/8, 5/5) | every corner and sample |
| logic_bench / logic_reset | 0 / 0 | 0 failures of 181 cases / 0 unknown outputs | RTL |
| flow_violations / setup / hold slack | 0 / at least 0 ns | 0; setup 49.09 (slow) and 49.62 ns (fast); hold 0.294 (slow) and 0.123 ns (fast) | routed start-up logic, 5 % derate |
| calibrated trim codes (trim_margin) | project: 6 to 25 | 5 to 17 (unmet) | ff_hot samples 1 and 2 at 5; 13 at tt without mismatch |
| sh_out settled (release at 64 us) | project: by 63.5 us | 42.3 us | ss_cold, sample 1 |
| qinj_actual | reported | 1052 to 1276 e- | ff_hot to ss_cold (1160 at tt; the drawn C_inj is ~10 % over its nominal) |
| gain per injector-nominal electron | project: +-10 % of tt | 38.8 to 42.1 mV/ke- (41.2 at tt) | ss_hot to ff_hot |
| decision noise | printed | 40.1 to 58.2 e- | ss_cold to ff_hot |
| peaking | project: at most 100 ns at tt, 160 everywhere | 98.5 ns at tt, 143.3 ns | ss_cold |
| loop phase margin, preamplifier / shaper | at least 60 deg | 64.3 / 71.4 deg | ss_cold / ff_hot |
| walk (stretch) | at most 30 ns | 59.6 to 117.0 ns (unmet) | ss_hot worst |
| recovery 2 us after 16000 e- | project: 30 e- | 15.7 e- | ss_hot |
| threshold at trim 16 (thr16_window) | project: 850 to 1150 e- | 890 to 1413 e- (unmet at ss_hot, 1266, and ff_hot) | latency bench |
| trim LSB | plan: about 45 e- at tt | 57 (down) and 59 (up) e- at tt | latency bench |
| trim range up / down from 16 | at least 390 / 350 e- | 792 / 738 e- | ss_cold |
| latency at 1/2 LSB | at most 550 ns | 284 ns | ss_cold |
| disc k at trim 8 / 24 | project: 0.8 to 1 | 0.634 / 0.706 (unmet) | ff_hot (extracted disc) |
| ladder_dnl / inject_settle | at most 0.5 LSB / 50 ns | 0.129 LSB / 17.3 ns | ff_hot / ss_cold |

The offsets bench alone, 256 samples at tt (`signoff sim signoff/goatrim.toml offsets --corner tt
--samples 256 -j 8`, commit 238ff75, every sample measured): thr_sigma_untrimmed 123.5 e-,
thr_sigma_trimmed 48.3 e-, offsets_saturated 0 of 256; 31 minutes on 8 cores (about 60 s a sample
side by side). The trimmed sigma includes the search's decision
noise (about 47 e- at tt, one injection per bit); without it the emulated search leaves about 15 e-.
For CI's two samples at tt the offsets bench's noiseless codes are 11 and 10, the channel's and the
model bench's 11 and 10 (Goatrim: review table, G4). The other corners, from fits of 32 samples:
the datasheet, "Threshold dispersion before and after trim".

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
least 38.3); k on the drawn disc under 0.8 (its wiring slows the second and third stages); the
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
| flow/ | the start-up logic through the kit's stock OpenROAD flow: config.mk, constraint.sdc, run.sh |
| scripts/ | crossings_toml.py (the crossings' scratch configuration), plot_channel.py, plot_layout.py, plot_datasheet.py, histograms.py, datasheet_rows.py, offsets_overdrive.py |
| tests/ | pytest tests of the scripts; tests/logic/, the logic bench (Verilator); tests/reset/, the reset test (Icarus); tests/faults/, the planted faults |
| signoff/ | the channel's configuration and the drawn blocks', the locked limits files, the pending list |
| doc/ | the datasheet, design notes, design failures, review table, the plots |
