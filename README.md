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

RESULTS_TABLE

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

CI_TIMES

## Open items

`signoff/pending`, printed by `make test`, lists every unmet row with its figure and the parts that
are not built: ENC at tt 61 e- against the plan's 50 (out of reach within 16 uW, three attempts);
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
