# Goatrim: review table

Each finding of the reviews of the plan, the test or run that must show it mended, and its status
now. Status words: **shown** (the named test ran and showed it mended, run named), **open** (the
test exists and does not show it yet, or has not run at every corner it names), **not built** (the
test or the part does not exist yet). The runs are named in the README's table of results. Every
"shown" is on the schematic netlists: no layout is drawn yet, so nothing is shown on the extracted core.

## First review (Goatrim: design review of the plan, section "Serious findings")

| finding | mended by | shown by | status |
|---|---|---|---|
| R1 signal polarity at the shaper | disc fires on sh_out < vref - V_th; thr and trim currents into the vref-side load | channel hits_1600 and hits_940 at tt; latency bench fires on electrons, not holes | shown: hits_1600 = 4 and hits_940 = 0 at every corner, two samples each; latency.hole_fires = 0 at every corner |
| R2 sign of the half-LSB centring | half = 0 during the search, 1 from cal_done on (rtl/goatrim_ctrl.sv) | rtl bench offset sweep (0 outside +-1/2 LSB) and hits_940 at every corner | shown: rtl failures = 0 (98 sweep cases at two latencies); hits_940 = 0 at every corner, two samples each |
| R3 hole-pulse tail and strobe width | 100 ns peaking; bench strobe copies the search's cadence (benches/channel.sp) | noise bench peak_ns <= 160 at every corner; the channel bench's strobe in its source | shown: peak_ns 95.6 to 123.8; the strobe is high 1.0 us and falls every 1.8 us (benches/channel.sp) |
| R4 disc gain, threshold current, pair range | PMOS pair in strong inversion, threshold current <= 0.3 of the tail | thresh bench: LSB ratio <= 1.3, range from code 16, every corner | shown: lsb_ratio 1.04 to 1.07; range rows met (latency bench, in electrons) |
| R5 trim range at ss_cold | trim LSB 34 e- at tt | thresh bench range rows at every corner; offsets bench saturation count | open: range up 438 e- and down 437 e- at ss_cold (least), met; the offsets bench's saturation count is not built |
| R6 edges at cal_done | gate enabled by the registered !cal_done; bit 0 decided one cycle before done | rtl bench (no gated-clock or trim edge after cal_done, also after a reset mid-calibration); channel clock_edges and trim_moves | shown: rtl cases pass; clock_edges = trim_moves = 0 at every corner, two samples each |
| R7 decision too soon at ss_cold | 8 cycles from the plate's fall to the decision | latency bench <= 550 ns every corner; cal_time every corner | shown: 141 to 186 ns; cal_time 10.15 us at every corner |

## Second review of the plan (cases filed with the issues)

| case | what held for the plan | answer |
|---|---|---|
| 1 trimmed dispersion without noise | The offsets bench as planned emulates the search on noiseless DC thresholds; with ~65 e- ENC and one pulse per bit, the real search scatters by about the ENC, so a noiseless emulation reports ~10 e- where the channel has several times that. | not built yet: the offsets bench must draw each of the five bit decisions with an independent Gaussian error of the measured ENC (signoff/pending, `offsets`) |
| 2 PMOS pair headroom at vref 0.6 V | At 1.08 V a strong-inversion PMOS pair with gates at 0.6 V leaves under 0.5 V for Vsg and tail; a slow PMOS at -30 C needs more. | fixed: vref = vdd/4 and PMOS input pairs in shaper and disc (Goatrim: design notes, "Departures from the plan"); the disc's headroom at ss_cold is printed by the thresh bench |
| 3 offsets bench leaves out shaper offset and ladder | A trip point measured on disc and DACs alone misses the shaper OTA's offset (1 mV is ~25 e-) and each channel's own ladder current. | not built yet: the offsets bench must measure the trip from each sample's resting sh_out and run the search with that sample's own tap step (signoff/pending, `offsets`) |
