* goatrim_afe: the Goatrim channel's analog front end, the leaves joined (hand-written SPICE).
*
* Signal path: in -> csa -> pa_out -> shaper -> sh_out -> disc -> disc (to the start-up logic).
* Threshold: thr_dac and trim_dac steer their currents into the disc's vref-side load (ith, itrim).
* Calibration: cal_ladder gives tap_hi and tap_lo from the calibration code; inj_switch moves C_inj's
* plate between them, so the falling edge of inj injects C_inj x (V(tap_hi) - V(tap_lo)) of electrons.
* Bias: every current from the bench's iref through bias; vref = vdd / 4.
* Ports: supplies; bench reference current; detector input; global threshold code; calibration code;
* trim code and half from the logic; inj from the logic; disc to the logic.
.subckt goatrim_afe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0
+ cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 trim4 trim3 trim2 trim1 trim0 half inj disc

xbias vdd vss iref vref ib_csa_p ib_csa_c ib_shaper ib_disc ib_thr ib_trim ib_csa_n ib_csa_r ilad bias

xcsa vdd vss in pa_out ib_csa_p ib_csa_n ib_csa_c ib_csa_r csa
xshaper vdd vss pa_out sh_out vref ib_shaper shaper
xdisc vdd vss sh_out vref ith itrim disc ib_disc disc
xthr vdd vss thr5 thr4 thr3 thr2 thr1 thr0 ib_thr ith thr_dac
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 half ib_trim itrim trim_dac

xladder vdd vss ilad cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 tap_hi tap_lo cal_ladder
xinj vdd vss inj tap_hi tap_lo in inj_switch
.ends goatrim_afe
