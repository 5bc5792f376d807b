# Goatrim

Goatrim is a binary readout channel for a thin-sensor pixel or strip tracker, on IHP SG13G2 (sg13_lv
devices), 1.2 V, about 13 uW. A charge-sensitive preamplifier, a CR-RC shaper and a continuous-time
discriminator turn a detector pulse into a hit. After reset the channel calibrates its own threshold:
an on-chip injector fires a calibration charge of about 1000 e- once per bit, and start-up logic in
SystemVerilog searches a 5-bit trim DAC by successive approximation, then freezes the code and stops
its own clock.

This is the second cut (issue 6): the front end's gain comes from passive ratios and holds within
-6 to +2 % over the corners, a pole-zero device cancels the reset's tail, the discriminator's first
stage is band-limited, and the discriminator, the trim DAC and the injector are drawn in Magic and
simulated extracted in the channel. Results and open items below; the datasheet, the Verilog-A model
and the logic's flow are the next issue's.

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

Run: `.ci/run` from a clean clone with an empty HOME, commit c4b922f (the circuits of the final commit;
later commits change the offsets bench's trip sweep, the pending list and documents), drawn disc,
trim_dac and inj_switch extracted in the channel, two fixed-seed mismatch samples per corner for
the channel rows. Figures read from the run's folders; the run's own verdict for the channel's
configuration is not quoted here, see "Open items". Worst value over corners and samples.

| row | limit | worst | where |
|---|---|---|---|
| enc | at most 120 e- (project: 75 everywhere, 50 at tt) | 67.2 e- (61.2 at tt: unmet) | ff_hot |
| hits_1060 | 4 of 4 | 2 (unmet) | ss_cold, sample 1; 4 in the seven others |
| hits_940 | 0 of 4 | 0 | every corner and sample |
| hits_1600 / hits_500 | 4 / 0 | 4 / 0 | every corner and sample |
| power | at most 16 uW | 16.32 uW (unmet) | tt, sample 2 (15.39 sample 1) |
| calibrated trim codes | project: 6 to 25 | 9 to 20 | every corner and sample |
| sh_out settled (release at 44 us) | project: by 43.5 us | 40.1 us | ss_cold |
| qinj_actual | reported | 1062 to 1274 e- | ff_hot to ss_cold (1164 at tt; the drawn C_inj is ~10 % over its nominal) |
| gain per injector-nominal electron | project: +-10 % of tt | 40.0 to 43.3 mV/ke- (42.5 at tt) | ss_hot to ff_hot |
| decision noise | printed | 40.4 to 58.5 e- | ss_cold to ff_hot |
| peaking | project: at most 100 ns at tt, 160 everywhere | 99.5 ns at tt, 144.5 ns | ss_cold |
| walk (stretch) | at most 30 ns | 56.8 to 111.5 ns (unmet) | ss_hot worst |
| recovery 2 us after 16000 e- | project: 30 e- | 11.7 e- | ss_hot |
| threshold at trim 16 | project: 850 to 1150 e- | 874 to 1391 e- (unmet) | ff_hot high (latency bench, hand run) |
| trim LSB | plan: about 45 e- at tt | 58 e- at tt | latency bench |

The offsets bench's 256 samples at tt (thr_sigma_untrimmed, thr_sigma_trimmed) did not all run in
that CI run: 47 samples stopped when the trip sweep's fine window started inside the drawn disc's
hysteresis; the final commit widens the window (tested by hand on two of the failed samples), so the
two sigmas are not quoted yet. Without mismatch the offsets bench gives, at tt, 1100 e- untrimmed,
994 e- after the noisy search, a decision noise of 47 e- and a trim LSB of 57 e-.

![The channel at tt](doc/channel_tt.png)

The channel at tt (channel bench, no mismatch, drawn core, circuits of commit c4b922f; drawn by
`scripts/plot_channel.py`, which needs matplotlib): the supply ramps, reset is released at 44 us, the
search moves the trim code from 16 to 14 in five injections, then the strobes at 1053 e- hit and those
at 949 e- don't, and the detector pulses of 1600 e- hit and those of 500 e- don't.

Layouts (`make layout-png`, scripts/plot_layout.py): doc/layout_disc.png, doc/layout_trim_dac.png,
doc/layout_inj_switch.png.

Design notes, departures from the plan and the benches' methods: Goatrim: design notes. Failures met
and their fixes: Goatrim: design failures. Every case of the design reviews with its status: Goatrim:
review table.

## Use

Tools the project needs, on PATH: `signoff` (the project's sign-off), ngspice 45 (with d_cosim),
xschem, Verilator, Magic, Netgen, KLayout, make, python3 with numpy and pytest, and `$PYTHON_EXE`
with KLayout's module; the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`.
`.ci/run` installs the Python and system packages it uses and fails with a message when a tool or the
kit is missing.

Run the channel at the typical corner (netlists, the co-simulation library, then the channel bench;
it prints the calibration codes and charges, the final trim code, the hit counts and the power):

    make sim

Run the tests (everything CI runs: netlists, co-simulation library, the layouts, the unit tests of
the benches' scripts, the pending list, then `signoff run` on every configuration in signoff/: the
drawn disc, trim_dac and inj_switch, then the channel's):

    make test

`signoff` judges the project: each configuration's last line is its verdict, and only **SIGNOFF PASS**
is signed off.
SIGNOFF OPEN means that all that failed is on the pending list. Parts of the specification that
are not built yet stand in `signoff/pending` under keys with no colon; signoff does not judge those,
so a PASS or OPEN verdict says nothing about them.

Outside CI: `make offsets-corners` (the offsets bench's 256 samples at the other three corners),
`make offsets-k` (benches/offsets_k.csv, k for the offsets bench, from the latency and offsets
benches), `make crossings` (each block's shortest bench at the supply, temperature and passive
crossings beyond the four corners).

Times on this machine (8 cores): the channel bench takes about 7 to 8 min a corner (85 us of channel
time); the clean-clone `.ci/run` of commit c4b922f ran its three drawn blocks' configurations in
about a minute and the channel's configuration in over 30 minutes (the offsets bench's 256 samples,
about 20 s each, and the latency bench, about 5 to 8 min a corner).

## Open items

`signoff/pending`, printed by `make test`, lists every unmet row with its figure and the parts that
are not built: hits_1060 at ss_cold, mismatch sample 1 (2 of 4); power at tt, mismatch sample 2
(16.32 uW against 16); ENC at tt 61 e- against the plan's 50 (out of reach within 16 uW, three attempts);
the threshold at trim 16 outside 850 to 1150 e- at ss_hot and ff_hot with one global code; k on the
drawn disc under 0.8 (its wiring slows the second and third stages); walk 62 ns at tt (stretch);
the model, the logic's bench, reset test and flow, and the datasheet (the next issue). Also open and
not a row: the front end takes about 35 to 40 us to settle from its supply ramp, so the channel bench
releases reset at 44 us (Goatrim: design notes, "Start-up"); the trim LSB is 57 e- at tt against the
plan's 45 e-; the offsets bench's noiseless codes differ from the channel's by up to 2 codes without
mismatch (Goatrim: review table, G4); the crossings of issue 6, section 4 (`make crossings`) have not
been run on this cut.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf schematics (xschem), each size with its reason beside the device |
| spice/ | goatrim_afe, the level above the leaves |
| rtl/ | start-up logic and its d_cosim wrapper |
| layout/ | Magic Tcl scripts of disc, trim_dac and inj_switch; rhigh_layers.py, the disc's GDS post-step |
| benches/ | ngspice decks: channel, noise, loop, walk, thresh, latency, inject, offsets and the drawn blocks' own; thr_code.inc, the global threshold code; channel_post.py and offsets_post.py, their measurements; offsets_k.csv (generated by `make offsets-k`) |
| scripts/ | plot_channel.py (doc/channel_tt.png), plot_layout.py (doc/layout_*.png), offsets_k.py |
| tests/ | pytest tests of the benches' scripts; tests/rtl/, the rtl bench (Verilator); tests/faults/, the planted faults |
| signoff/ | the channel's configuration and the drawn blocks', the locked limits files, the pending list |
| doc/ | design notes, design failures, review table |
