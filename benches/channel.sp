* Goatrim channel bench: goatrim_afe with the start-up logic through d_cosim (Verilator)
*
* Sequence: en rises, reset is released, the channel calibrates at the calibration code nearest
* 1000 e-; then 4 strobes at the largest code at or below 1060 e-, 4 at the smallest code at or above
* 940 e-, 4 detector pulses of 1600 e- and 4 of 500 e-. The bench clock runs to the end.
* Charges are referred to the injector's nominal capacitance: Q = C_inj,nom x dV / q, with dV the tap
* step that this deck measures at its corner (operating points before the transient).
* The strobe copies the search's cadence: high for 10 clock periods, falling edges 18 periods apart;
* the calibration code changes only while strobe is low.
* The figures are computed by benches/channel_post.py from channel.dat, written below.

* ---- calibration codes, set in the control section from the measured tap step ----
.param c_cal=255 c_hi=255 c_lo=255

* ---- times; benches/channel_post.py repeats them ----
.param t_en=0.2u t_rel=0.5u
.param t_code1=11.55u t_code2=18.4u
.param t_s0=11.8u t_sp=1.8u t_sh=1.0u
.param t_d0=26.2u t_d1=34.2u t_dp=2u
* detector pulses: a 4 ns triangle carrying q electrons has a peak current of q x 1.602e-19 C / 2 ns
.param q_big=1600 q_small=500
.param ipk_big={q_big*1.602177e-19/2n} ipk_small={q_small*1.602177e-19/2n}

* ---- supplies and bench sources ----
Vdd vdd 0 {vdd}
Vss vss 0 0
* iref from its own source, not from vdd (the bench reference is excluded from the channel's power)
Iref 0 iref 1u

* the detector: 200 fF to ground, 10 pA leakage and the signal pulses, both drawn out of `in` (electrons)
Cdet in 0 200f
Ileak in 0 10p
Idet in 0 DC 0 AC 1 PWL(0 0
+ {t_d0} 0 {t_d0+2n} {ipk_big} {t_d0+4n} 0
+ {t_d0+t_dp} 0 {t_d0+t_dp+2n} {ipk_big} {t_d0+t_dp+4n} 0
+ {t_d0+2*t_dp} 0 {t_d0+2*t_dp+2n} {ipk_big} {t_d0+2*t_dp+4n} 0
+ {t_d0+3*t_dp} 0 {t_d0+3*t_dp+2n} {ipk_big} {t_d0+3*t_dp+4n} 0
+ {t_d1} 0 {t_d1+2n} {ipk_small} {t_d1+4n} 0
+ {t_d1+t_dp} 0 {t_d1+t_dp+2n} {ipk_small} {t_d1+t_dp+4n} 0
+ {t_d1+2*t_dp} 0 {t_d1+2*t_dp+2n} {ipk_small} {t_d1+2*t_dp+4n} 0
+ {t_d1+3*t_dp} 0 {t_d1+3*t_dp+2n} {ipk_small} {t_d1+3*t_dp+4n} 0)

* ---- bench logic inputs: clock (runs to the end), reset, enable, strobe ----
Vclk clk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_n 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vdd})
Ven en 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
Vstb strobe 0 PWL(0 0
+ {t_s0} 0 {t_s0+1n} {vdd} {t_s0+t_sh} {vdd} {t_s0+t_sh+1n} 0
+ {t_s0+t_sp} 0 {t_s0+t_sp+1n} {vdd} {t_s0+t_sp+t_sh} {vdd} {t_s0+t_sp+t_sh+1n} 0
+ {t_s0+2*t_sp} 0 {t_s0+2*t_sp+1n} {vdd} {t_s0+2*t_sp+t_sh} {vdd} {t_s0+2*t_sp+t_sh+1n} 0
+ {t_s0+3*t_sp} 0 {t_s0+3*t_sp+1n} {vdd} {t_s0+3*t_sp+t_sh} {vdd} {t_s0+3*t_sp+t_sh+1n} 0
+ {t_s0+4*t_sp} 0 {t_s0+4*t_sp+1n} {vdd} {t_s0+4*t_sp+t_sh} {vdd} {t_s0+4*t_sp+t_sh+1n} 0
+ {t_s0+5*t_sp} 0 {t_s0+5*t_sp+1n} {vdd} {t_s0+5*t_sp+t_sh} {vdd} {t_s0+5*t_sp+t_sh+1n} 0
+ {t_s0+6*t_sp} 0 {t_s0+6*t_sp+1n} {vdd} {t_s0+6*t_sp+t_sh} {vdd} {t_s0+6*t_sp+t_sh+1n} 0
+ {t_s0+7*t_sp} 0 {t_s0+7*t_sp+1n} {vdd} {t_s0+7*t_sp+t_sh} {vdd} {t_s0+7*t_sp+t_sh+1n} 0)

* ---- pins: the global threshold code (benches/thr_code.inc) and the calibration code (c_cal, c_hi, then c_lo) ----
.include $ROOT/benches/thr_code.inc
* one calibration-code bit: bit k of code c1 until t1, of c2 until t2, then of c3; vh is the high level
.subckt calbit out k=0 c1=0 c2=0 c3=0 t1=1 t2=2 vh=1.2
.param a1={floor(c1/2**k)-2*floor(c1/2**(k+1))}
.param a2={floor(c2/2**k)-2*floor(c2/2**(k+1))}
.param a3={floor(c3/2**k)-2*floor(c3/2**(k+1))}
V1 out 0 PWL(0 {vh*a1} {t1} {vh*a1} {t1+1n} {vh*a2} {t2} {vh*a2} {t2+1n} {vh*a3})
.ends
Xcal7 cal7 calbit k=7 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal6 cal6 calbit k=6 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal5 cal5 calbit k=5 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal4 cal4 calbit k=4 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal3 cal3 calbit k=3 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal2 cal2 calbit k=2 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal1 cal1 calbit k=1 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}
Xcal0 cal0 calbit k=0 c1={c_cal} c2={c_hi} c3={c_lo} t1={t_code1} t2={t_code2} vh={vdd}

* ---- the channel: the level above the leaves, included (the leaves come from the configuration) ----
.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc goatrim_afe

* ---- the start-up logic, co-simulated: bridges at vdd/2 in, 0/vdd out with 1 ns edges ----
aadc [clk rst_n en disc strobe] [d_clk d_rst d_en d_disc d_stb] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst d_en d_disc d_stb] [d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/goatrim_cosim.so"
adac [d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ [gclk hit cal_done half inj trim4 trim3 trim2 trim1 trim0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.control
* Charge per code at this corner, referred to the nominal capacitance (2.1318 fF: one cap_cmim unit,
* w = l = 1.14 um, at the typical corner). The plate's step at a code is measured with that code on
* the pins (the first value of each cal PWL). Numbers are carried from one analysis to the next in
* shell variables, because vectors live in the plot of their analysis. Each step is read at the end of a 400 ns transient with the code on the pins: a lone operating point
* on the ladder, whose units hang on a current source, can land up to 0.2 mV off, and a DC sweep from
* zero bias did not converge at ss_cold.
tran 5n 400n
let dv = v(xafe.tap_hi) - v(xafe.tap_lo)
let epc = 2.1318e-15 * dv[length(dv)-1] / 255 / 1.602177e-19
echo "e_per_code = $&epc"
let c0 = floor(1000 / epc + 0.5)
let c1 = floor(1060 / epc)
let c2 = 0 - floor(0 - 940 / epc)
set ccal = "$&c0"
set chi = "$&c1"
set clo = "$&c2"
* the largest code at or below 1060 e-, checked against its own measured step
set n = 0
while $n < 4
  alterparam c_cal = $chi
  reset
  tran 5n 400n
  let dv = v(xafe.tap_hi) - v(xafe.tap_lo)
  let q = 2.1318e-15 * dv[length(dv)-1] / 1.602177e-19
  set qhi = "$&q"
  if q <= 1060
    break
  end
  let c = $chi - 1
  set chi = "$&c"
  let k = $n + 1
  set n = "$&k"
end
* the smallest code at or above 940 e-
set n = 0
while $n < 4
  alterparam c_cal = $clo
  reset
  tran 5n 400n
  let dv = v(xafe.tap_hi) - v(xafe.tap_lo)
  let q = 2.1318e-15 * dv[length(dv)-1] / 1.602177e-19
  set qlo = "$&q"
  if q >= 940
    break
  end
  let c = $clo + 1
  set clo = "$&c"
  let k = $n + 1
  set n = "$&k"
end
alterparam c_cal = $ccal
reset
tran 5n 400n
let dv = v(xafe.tap_hi) - v(xafe.tap_lo)
let dvl = dv[length(dv)-1]
set dv_cal = "$&dvl"
let q = 2.1318e-15 * dvl / 1.602177e-19
echo "code_cal = $ccal"
echo "code_1060 = $chi"
echo "code_940 = $clo"
echo "q_cal_e = $&q"
echo "q_1060_e = $qhi"
echo "q_940_e = $qlo"

* The transient: calibration, strobes and detector pulses.
alterparam c_cal = $ccal
alterparam c_hi = $chi
alterparam c_lo = $clo
reset
save v(hit) v(cal_done) v(gclk) v(inj) v(strobe) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vdd) v(vdd) v(xafe.sh_out) v(xafe.pa_out) v(xafe.tap_hi) v(xafe.tap_lo) v(xafe.vref)
tran 2n 41.5u
wrdata channel.dat v(hit) v(cal_done) v(gclk) v(inj) v(strobe) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdd) v(xafe.sh_out) v(xafe.vref)
* power after calibration, in a quiet window before the first strobe; the bench's iref is not from vdd
meas tran idd_avg avg i(vdd) from=10.9u to=11.5u
let power = 0 - idd_avg * v(vdd)[0] * 1e6
echo "power_uw = $&power"
* the resting sh_out against vref after calibration: an analog figure that mismatch moves
meas tran sh_base avg v(xafe.sh_out) from=10.9u to=11.5u
meas tran vref_avg avg v(xafe.vref) from=10.9u to=11.5u
let shb = (sh_base - vref_avg) * 1000
echo "sh_offset_mv = $&shb"
* The actual charge at the calibration code: C_inj as built (corner and mismatch) times the measured
* step. C_inj is read from a small-signal analysis at 1 MHz: an AC current into `in` (the detector
* source) and the current through C_inj's 55 mOhm series resistor (the kit's cap_cmim subcircuit)
* against the voltage across its capacitor (internal node 1 to the plate).
save v(in) v(xafe.xinj.plate) v(xafe.xinj.xcinj.1)
ac lin 1 1meg 1meg
let yc = (v(in) - v(xafe.xinj.xcinj.1)) / 0.055 / (v(xafe.xinj.xcinj.1) - v(xafe.xinj.plate))
let cact = abs(imag(yc)) / (2 * pi * 1e6)
let cact_ff = cact * 1e15
echo "cinj_actual_ff = $&cact_ff"
let qact = cact * $dv_cal / 1.602177e-19
echo "qinj_actual_e = $&qact"
.endc
.end
