* Goatrim model bench, transistor calibration of the same sample: goatrim_afe as in the channel deck
* with the start-up logic through d_cosim, from the operating point (supply DC, no ramp: nothing to
* settle), reset released after 3 clock periods, stopped at cal_done. The calibration code
* (@CODE_CAL@, nearest 1000 e-) is the extraction's; @HEADER@, @NETLIST@, @ROOT@ by model_bench.py.
.include @HEADER@
.include @NETLIST@
.param code_cal=@CODE_CAL@ t_rel=0.35u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
.include @ROOT@/benches/thr_code.inc
.func bitof(c, j) {floor(c/2**j) - 2*floor(c/2**(j+1))}
Vcal7 cal7 0 {vdd*bitof(code_cal,7)}
Vcal6 cal6 0 {vdd*bitof(code_cal,6)}
Vcal5 cal5 0 {vdd*bitof(code_cal,5)}
Vcal4 cal4 0 {vdd*bitof(code_cal,4)}
Vcal3 cal3 0 {vdd*bitof(code_cal,3)}
Vcal2 cal2 0 {vdd*bitof(code_cal,2)}
Vcal1 cal1 0 {vdd*bitof(code_cal,1)}
Vcal0 cal0 0 {vdd*bitof(code_cal,0)}

* ---- bench logic inputs: the clock (an oscillator gated by a window), reset, enable; no strobe ----
Vclkon clkon 0 PWL(0 0 20n 0 21n {vdd})
Vosc vosc 0 0
aosc vosc d_osc osc
.model osc d_osc(cntl_array=[-1 1] freq_array=[1e7 1e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aclkon [clkon] [d_on] adcb
aclk [d_osc d_on] d_clk and2
.model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)
Vrst rst_n 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vdd})
Ven en 0 {vdd}
Vstb strobe 0 0

.include @ROOT@/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (the disc output's net is disc_out, not disc, as in the channel deck)

* ---- the start-up logic as in the channel deck (trim4 held at its reset value while rst_n is low:
* d_cosim's outputs stay 0 until its first input event, so the operating point would otherwise be
* solved at trim 0) ----
aadc [rst_n en disc_out strobe] [d_rst d_en d_disc d_stb] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst d_en d_disc d_stb] [d_run d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ ctrl
.model ctrl d_cosim simulation="@ROOT@/build/cosim/goatrim_cosim.so"
adac [d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ [l_hit l_done l_half l_inj l_t4 l_t3 l_t2 l_t1 l_t0] dacb
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Bdone cal_done 0 v = v(l_done) * {vdd}
Bhalf half 0 v = v(l_half) * {vdd}
Binj inj 0 v = v(l_inj) * {vdd}
Bt4 trim4 0 v = {vdd} * min(1, v(l_t4) + 1 - v(rst_n) / {vdd})
Bt3 trim3 0 v = v(l_t3) * {vdd}
Bt2 trim2 0 v = v(l_t2) * {vdd}
Bt1 trim1 0 v = v(l_t1) * {vdd}
Bt0 trim0 0 v = v(l_t0) * {vdd}

.control
save v(l_done) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj) v(disc_out)
+ v(xafe.xdisc.a) v(xafe.ith) v(xafe.sh_out)
* cal_done comes 100 periods after the release (10.35 us); the run stops at its first point past vdd/2.
* (a 50 ns largest step: the same code as with 10 ns at tt, sample 1, two thirds of the time)
stop when v(l_done) > 0.5
tran 2n 11u 0 50n
rusage time
rusage totiter
wrdata model_cal.dat v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj) v(disc_out)
+ v(xafe.xdisc.a) v(xafe.ith) v(xafe.sh_out)
echo "cal_done_run = 1"
.endc
.end
