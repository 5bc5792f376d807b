# Goatrim

Goatrim is a binary readout channel for a thin-sensor pixel or strip tracker, on IHP SG13G2 (sg13_lv
devices), 1.2 V, about 13 uW. A charge-sensitive preamplifier, a CR-RC shaper and a continuous-time
discriminator turn a detector pulse into a hit. After reset the channel calibrates its own threshold:
an on-chip injector fires a calibration charge of about 1000 e- once per bit, and start-up logic in
SystemVerilog searches a 5-bit trim DAC by successive approximation, then freezes the code and stops
its own clock.

This is a first cut: every block is transistors and the channel calibrates and hits at every corner
on the schematic netlists; the layout, the offsets bench, the model and the logic's flow are not built
yet (see "Open items").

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

Run: `signoff run signoff/goatrim.toml -j 8` at commit 93a05de, all four corners of the specification,
schematic netlists (no layout is drawn yet, so "extracted core" rows ran on the schematic), channel
rows with the two fixed-seed mismatch samples that signoff draws per corner. Worst value over all
corners and samples.

| row | limit | worst | where |
|---|---|---|---|
| enc | at most 120 e- | 76.7 e- | ff_hot |
| pm | at least 60 deg | 82.8 deg | ss_cold |
| hits_1060 | 4 of 4 | 4 | every corner and sample |
| hits_940 | 0 of 4 | 0 | every corner and sample |
| cal_time | at most 12 us | 10.15 us | every corner and sample |
| hits_1600 | 4 of 4 | 4 | every corner and sample |
| hits_500 | 0 of 4 | 0 | every corner and sample |
| power | at most 16 uW | 13.5 uW | tt, sample 1 (13.1 uW sample 2) |
| early_hits | 0 | 0 | every corner and sample |
| trim_moves | 0 | 0 | every corner and sample |
| clock_edges | 0 | 0 | every corner and sample |
| qinj_actual | reported | 908 to 1100 e- | ff_hot to ss_cold (997 e- at tt, sample 1) |
| thr_sigma_untrimmed | reported | not measured | the offsets bench is not built |
| thr_sigma_trimmed | reported | not measured | the offsets bench is not built |

The project's own rows, same run:

| row | limit | worst | where |
|---|---|---|---|
| rtl_failures (logic against a behavioural comparator) | 0 | 0 | 119 checks |
| stray_hits (hits outside every pulse window) | 0 | 0 | every corner and sample |
| latency (charge to disc edge, 1/2 LSB over threshold) | at most 550 ns | 186 ns | ss_hot |
| hole_no_fire | 0 | 0 | every corner |
| trim_range_up / trim_range_down from code 16 | at least 390 / 350 e- | 438 / 437 e- | ss_cold |
| peaking | at most 160 ns | 124 ns | ss_hot |
| trim_lsb_ratio | at most 1.3 | 1.07 | ff_hot |
| disc_tail_headroom | at least 100 mV | 207 mV | ss_cold |
| inject_settle (plate after inj falls) | at most 50 ns | 11.5 ns | ff_hot |

![The channel at tt](doc/channel_tt.png)

The channel at tt (`make sim`, no mismatch, the circuit and benches of commit 93a05de; drawn by `scripts/plot_channel.py`,
which needs matplotlib): the search moves the trim code from 16 to 12 in five injections, then the
strobes at 1055 e- hit and those at 950 e- don't, and the detector pulses of 1600 e- hit and those of
500 e- don't. Each injection first gives a hole pulse (sh_out up), ignored.

The global threshold code is 12 at every corner and sample; the calibrated trim codes of the samples
were 12 to 13 at tt, 24 to 26 at ss_cold, 10 at ss_hot and 4 to 5 at ff_hot (same run). Design notes,
departures from the plan and the figures of each block: Goatrim: design notes. Failures met and their
fixes: Goatrim: design failures. The reviews' findings and their status: Goatrim: review table.

## Use

Tools the project needs, on PATH: `signoff` (the project's sign-off), ngspice 45 (with d_cosim),
xschem, Verilator, make, python3 with numpy; the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`.
`.ci/run` installs the Python and system packages it uses and fails with a message when a tool or the
kit is missing.

Run the channel at the typical corner (netlists, the co-simulation library, then the channel bench;
it prints the calibration codes and charges, the final trim code, the hit counts and the power):

    make sim

Run the tests (everything CI runs: netlists, co-simulation library, the pending list, then
`signoff run` over every row at every corner):

    make test

`signoff` judges the project: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that all that failed is on the pending list. Parts of the specification that
are not built yet stand in `signoff/pending` under keys with no colon; signoff does not judge those,
so a PASS or OPEN verdict says nothing about them.

Times, measured on this machine (8 cores): the channel bench at tt, `make sim`, took 2 min 4 s
(one ngspice run of 41.5 us of channel time, the circuit and benches of commit 93a05de); `.ci/run` from a clean clone with an
empty HOME and a copy of the shared folder beside it took 410 s of wall time (commit eb9d5fc,
SIGNOFF PASS, lock check passed), of which signoff's spec check took 401 s with `-j 8`. A machine with 2 cores has not been measured.

## Open items

`signoff/pending`, printed by `make test`: the layout of disc, trim_dac and inj_switch (and so the
extracted-core runs), the offsets bench and histograms (thr_sigma rows), the Verilog-A model, the
logic's flow, the datasheet. Known weaknesses of this cut: the front end's gain moves 1.76x over the
corners, which leaves about 5 trim codes of margin at ss_cold and ff_hot (trim codes of the run in
the table above); the disc draws 2.6 uA against its 2.0 uA budget (a hand operating point, see
Goatrim: design notes); after each 1600 e- detector pulse sh_out swings ~10 mV above its baseline
and takes microseconds to return (the plot above; its cause is not analysed yet), so at 2 us
spacing later pulses ride on a baseline shifted away from the threshold; mismatch has been run only
as the two samples per corner that signoff draws.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf schematics (xschem), each size with its reason beside the device |
| spice/ | goatrim_afe, the level above the leaves |
| rtl/ | start-up logic and its d_cosim wrapper |
| benches/ | ngspice decks: channel, noise, loop, thresh, latency, inject; thr_code.inc, the global threshold code; channel_post.py counts the channel's edges |
| scripts/ | plot_channel.py, which draws doc/channel_tt.png |
| tests/rtl/ | the rtl bench (Verilator) |
| signoff/ | the configuration, the locked limits file, the pending list |
| doc/ | design notes, design failures, review table |
