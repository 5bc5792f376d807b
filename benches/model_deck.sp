* Goatrim model bench, model run: the Verilog-A front end with the start-up logic through d_cosim
* Calibrates at the calibration code nearest 1000 e-, then 4 strobes at the largest code at or below
* 1060 e- and 4 at the smallest at or above 940 e-, as in the channel deck. The model's parameters and
* the codes' tap voltages are this corner and sample's (@PARAMS@, written by benches/model_fit.py);
* @ROOT@ and @VDD@ are filled in by benches/model_bench.py.
.param vdd=@VDD@
.include @PARAMS@
.include @ROOT@/model/goatrim_model.spice

* ---- times: reset released after 3 clock periods; strobes as in the channel deck, from 11.3 us after it
.param t_rel=0.35u t_s0=11.65u t_sp=1.8u t_sh=1.0u t_code1=11.4u t_code2=18.25u t_stop=26.2u

Vdd vdd 0 {vdd}
Cdet in 0 200f
Ileak in 0 10p
* the injector's taps at the calibration code, then the 1060 e- code, then the 940 e- code
Vth tap_hi 0 PWL(0 {th_cal} {t_code1} {th_cal} {t_code1+1n} {th_1060} {t_code2} {th_1060} {t_code2+1n} {th_940})
Vtl tap_lo 0 PWL(0 {tl_cal} {t_code1} {tl_cal} {t_code1+1n} {tl_1060} {t_code2} {tl_1060} {t_code2+1n} {tl_940})

* ---- bench logic inputs: the clock (an oscillator gated by a window), reset, enable, strobe ----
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
Vstb strobe 0 PWL(0 0
+ {t_s0} 0 {t_s0+1n} {vdd} {t_s0+t_sh} {vdd} {t_s0+t_sh+1n} 0
+ {t_s0+t_sp} 0 {t_s0+t_sp+1n} {vdd} {t_s0+t_sp+t_sh} {vdd} {t_s0+t_sp+t_sh+1n} 0
+ {t_s0+2*t_sp} 0 {t_s0+2*t_sp+1n} {vdd} {t_s0+2*t_sp+t_sh} {vdd} {t_s0+2*t_sp+t_sh+1n} 0
+ {t_s0+3*t_sp} 0 {t_s0+3*t_sp+1n} {vdd} {t_s0+3*t_sp+t_sh} {vdd} {t_s0+3*t_sp+t_sh+1n} 0
+ {t_s0+4*t_sp} 0 {t_s0+4*t_sp+1n} {vdd} {t_s0+4*t_sp+t_sh} {vdd} {t_s0+4*t_sp+t_sh+1n} 0
+ {t_s0+5*t_sp} 0 {t_s0+5*t_sp+1n} {vdd} {t_s0+5*t_sp+t_sh} {vdd} {t_s0+5*t_sp+t_sh+1n} 0
+ {t_s0+6*t_sp} 0 {t_s0+6*t_sp+1n} {vdd} {t_s0+6*t_sp+t_sh} {vdd} {t_s0+6*t_sp+t_sh+1n} 0
+ {t_s0+7*t_sp} 0 {t_s0+7*t_sp+1n} {vdd} {t_s0+7*t_sp+t_sh} {vdd} {t_s0+7*t_sp+t_sh+1n} 0)

* ---- the model ----
Xm vdd in tap_hi tap_lo trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_model

* ---- the start-up logic, co-simulated as in the channel deck (trim4 held at its reset value while
* rst_n is low: d_cosim's outputs stay 0 until its first input event, so the operating point would
* otherwise be solved at trim 0) ----
aadc [rst_n en disc_out strobe] [d_rst d_en d_disc d_stb] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst d_en d_disc d_stb] [d_run d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ ctrl
.model ctrl d_cosim simulation="@ROOT@/build/cosim/goatrim_cosim.so"
adac [d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ [l_hit l_done l_half l_inj l_t4 l_t3 l_t2 l_t1 l_t0] dacb
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Bhit hit 0 v = v(l_hit) * {vdd}
Bdone cal_done 0 v = v(l_done) * {vdd}
Bhalf half 0 v = v(l_half) * {vdd}
Binj inj 0 v = v(l_inj) * {vdd}
Bt4 trim4 0 v = {vdd} * min(1, v(l_t4) + 1 - v(rst_n) / {vdd})
Bt3 trim3 0 v = v(l_t3) * {vdd}
Bt2 trim2 0 v = v(l_t2) * {vdd}
Bt1 trim1 0 v = v(l_t1) * {vdd}
Bt0 trim0 0 v = v(l_t0) * {vdd}

.control
save v(hit) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj) v(strobe) v(disc_out)
+ v(xm.sh_out) v(xm.ofs)
tran 1n 26.2u 0 5n
wrdata model_run.dat v(hit) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inj)
+ v(strobe) v(disc_out) v(xm.sh_out)
echo "model_done = 1"
.endc
.end
