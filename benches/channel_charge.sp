* Goatrim calibration with a detector charge: the channel bench's set-up, calibrating twice
*
* The supply and iref ramp from 0 in 2 us, en rises and reset is released at 64 us, as in the
* channel bench. The channel calibrates at the code nearest 1000 e- (trim_clean), reset is asserted
* at 75 us and released at 75.3 us, and it calibrates again with a 4000 e- detector pulse 450 ns after
* bit 4's plate falls (trim_charge). Its disc edge comes within the 600 ns after the fall that the
* landed logic took as the test charge's, but after the 500 ns window in which the test charge's edge
* can arrive, so bit 4 must be repeated and the code must not move.

* ---- calibration codes, set in the control section from the measured tap steps ----
.param c_cal=0 c_hi=0 c_lo=0 op_on=1

* ---- times ----
.param t_ramp=2u t_en=2.2u t_rel=64u t_rst2=75u t_rel2=75.3u
* bit 4's plate falls 2.05 us after a release (two synchroniser edges, one in IDLE, 8 settle cycles,
* 10 with the plate up)
.param t_q={t_rel2+2.05u+450n}
* a 4 ns triangle carrying q electrons has a peak current of q x 1.602e-19 C / 2 ns
.param q_stray=4000
.param ipk_stray={q_stray*1.602177e-19/2n}

* ---- supplies and bench sources: vdd and iref ramp together from 0 ----
Vdd vdd vdd_op PWL(0 0 {t_ramp} {vdd})
* with op_on = 1, the code pick's operating point has these at full value; the transient has them at 0
Vdd_op vdd_op 0 {vdd*op_on}
Vss vss 0 0
* iref from its own source, not from vdd (the bench reference is excluded from the channel's power)
Iref 0 iref PWL(0 0 {t_ramp} 1u)
Iref_op 0 iref {1u*op_on}

* the detector: 200 fF to ground, 10 pA leakage and the signal pulses, both drawn out of `in` (electrons);
* the leakage ramps with the supply (the sensor's bias comes with the chip's)
Cdet in 0 200f
Ileak in 0 PWL(0 0 {t_ramp} 10p)
Ileak_op in 0 {10p*op_on}
Idet in 0 DC 0 AC 1 PWL(0 0 {t_q} 0 {t_q+2n} {ipk_stray} {t_q+4n} 0)

* ---- bench logic inputs: clock, reset, enable, strobe ----
* The clock runs 10 cycles after the ramp (the logic takes its reset on them: rst_n is low from t = 0,
* so no falling edge of it resets the model), pauses while the front end settles, and runs again from
* 2 us before the release to the end, on the same 100 ns grid (rising edges at 50 ns past each 100 ns).
* In the pause every flop is held by rst_n and the outputs stay at their reset values; the pause only
* spares the transient the clock's time points (it halved the time of the first 20 us at tt, by hand
* at commit 348d6e0). The clock is digital (an oscillator gated by a window), so that its edges are
* events, not the corners of an analog source that the transient would step around: 16 000 time
* points against 23 000 at tt, same trim code and hits (by hand, commit 2d97b88).
Vclkon clkon 0 PWL(0 0 {t_ramp+20n} 0 {t_ramp+21n} {vdd} {t_ramp+1.02u} {vdd} {t_ramp+1.021u} 0
+ {t_rel-2u+20n} 0 {t_rel-2u+21n} {vdd})
Vosc vosc 0 0
aosc vosc d_osc osc
.model osc d_osc(cntl_array=[-1 1] freq_array=[1e7 1e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aclkon [clkon] [d_on] adcb
aclk [d_osc d_on] d_clk and2
.model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)
Vrst rst_n 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vdd} {t_rst2} {vdd} {t_rst2+1n} 0 {t_rel2} 0
+ {t_rel2+1n} {vdd})
Ven en 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
Vstb strobe 0 0

* ---- pins: the global threshold code (benches/thr_code.inc) and the calibration code ----
.include $ROOT/benches/thr_code.inc
* bit j of a code
.func bitof(c, j) {floor(c/2**j) - 2*floor(c/2**(j+1))}
* One calibration-code bit: bit k of c1 until t1, of c2 until t2, then of c3. vh is the high level.
.subckt calbit out k=0 c1=0 c2=0 c3=0 t1=1 t2=2 vh=1.2
.param a1={bitof(c1,k)} a2={bitof(c2,k)} a3={bitof(c3,k)}
V1 out 0 PWL(0 {vh*a1} {t1} {vh*a1} {t1+1n} {vh*a2} {t2} {vh*a2} {t2+1n} {vh*a3})
.ends
Xcal7 cal7 calbit k=7 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal6 cal6 calbit k=6 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal5 cal5 calbit k=5 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal4 cal4 calbit k=4 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal3 cal3 calbit k=3 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal2 cal2 calbit k=2 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal1 cal1 calbit k=1 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}
Xcal0 cal0 calbit k=0 c1={c_cal} c2={c_cal} c3={c_cal} t1=1 t2=2 vh={vdd}

* ---- the channel: the level above the leaves, included (the leaves come from the configuration) ----
.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (the disc output's net is disc_out, not disc: signoff takes a deck line that names a drawn cell's
* name as an instance of it, and would rename this instance's probes for the extracted disc)

* ---- the start-up logic, co-simulated: bridges at vdd/2 in; out 0/1 with 1 ns edges, scaled by the
* ramping supply, so that the logic's outputs never stand above vdd ----
aadc [rst_n en disc_out strobe] [d_rst d_en d_disc d_stb] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst d_en d_disc d_stb]
+ [d_run d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/goatrim_cosim.so"
adac [d_clk d_run d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
+ [l_clk l_run l_gclk l_hit l_done l_half l_inj l_t4 l_t3 l_t2 l_t1 l_t0] dacb
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Bgclk gclk_rtl 0 v = v(l_gclk)*v(vdd)
Bhit hit 0 v = v(l_hit)*v(vdd)
Bdone cal_done 0 v = v(l_done)*v(vdd)
Bhalf half 0 v = v(l_half)*v(vdd)
Binj inj 0 v = v(l_inj)*v(vdd)
Bt4 trim4 0 v = v(l_t4)*v(vdd)
Bt3 trim3 0 v = v(l_t3)*v(vdd)
Bt2 trim2 0 v = v(l_t2)*v(vdd)
Bt1 trim1 0 v = v(l_t1)*v(vdd)
Bt0 trim0 0 v = v(l_t0)*v(vdd)


.control
* ---- Code pick: the operating point at full supply, iref and leakage (the settled bias), with the
* taps read from the ladder's own nodes: the ladder carries no DC current into the taps, so tap_hi of
* upper nibble a is node 16 (a + 1) (ilad for a = 15) and tap_lo of lower nibble b is node 16 - b.
* (A transient of the ramp with the nibbles stepped through 0..15 gave the same codes, with charges
* 0.16 % lower, in 36 s against 3 s; by hand, tt, commit 764b268.) Charge per code, referred to the nominal capacitance (2.1497 fF:
* one cap_cmim unit, w = 1.14 um, l = 1.15 um, at the typical corner). Numbers pass from one analysis
* to the next in shell variables.
setplot const
let vhi = vector(16)
let vlo = vector(16)
option itl2=20 srcsteps=10
save v(xafe.xladder.n[16]) v(xafe.xladder.n[32]) v(xafe.xladder.n[48]) v(xafe.xladder.n[64])
+ v(xafe.xladder.n[80]) v(xafe.xladder.n[96]) v(xafe.xladder.n[112]) v(xafe.xladder.n[128])
+ v(xafe.xladder.n[144]) v(xafe.xladder.n[160]) v(xafe.xladder.n[176]) v(xafe.xladder.n[192])
+ v(xafe.xladder.n[208]) v(xafe.xladder.n[224]) v(xafe.xladder.n[240]) v(xafe.ilad)
+ v(xafe.xladder.n[15]) v(xafe.xladder.n[14]) v(xafe.xladder.n[13]) v(xafe.xladder.n[12])
+ v(xafe.xladder.n[11]) v(xafe.xladder.n[10]) v(xafe.xladder.n[9]) v(xafe.xladder.n[8])
+ v(xafe.xladder.n[7]) v(xafe.xladder.n[6]) v(xafe.xladder.n[5]) v(xafe.xladder.n[4])
+ v(xafe.xladder.n[3]) v(xafe.xladder.n[2]) v(xafe.xladder.n[1])
op
let n = 0
while n < 16
  if n < 15
    let j = 16 * (n + 1)
    set js = "$&j"
    let tmp = "xafe.xladder.n[$js]"
  else
    let tmp = v(xafe.ilad)
  end
  let const.vhi[n] = tmp
  let j = 16 - n
  set js = "$&j"
  let tmp = "xafe.xladder.n[$js]"
  let const.vlo[n] = tmp
  let n = n + 1
end
setplot const
* the code nearest 1000 e-, the largest at or below 1060 e-, the smallest at or above 940 e-:
* the step grows by one ladder unit from each code to the next, so the charge is monotonic in the code
let qn = 2.1497e-15 / 1.602177e-19
let best = 1e9
let ccal = 0
let chi = 0
let clo = 255
let c = 0
while c < 256
  let a = floor(c / 16)
  let b = c - 16 * a
  let q = qn * (vhi[a] - vlo[b])
  if abs(q - 1000) < best
    let best = abs(q - 1000)
    let ccal = c
  end
  if q <= 1060
    let chi = c
  end
  if q >= 940
    if c < clo
      let clo = c
    end
  end
  let c = c + 1
end
let q_cal_e = qn * (vhi[floor(ccal/16)] - vlo[ccal - 16*floor(ccal/16)])
let q_1060_e = qn * (vhi[floor(chi/16)] - vlo[chi - 16*floor(chi/16)])
let q_940_e = qn * (vhi[floor(clo/16)] - vlo[clo - 16*floor(clo/16)])
let e_per_code = qn * (vhi[15] - vlo[15]) / 255
echo "e_per_code = $&e_per_code"
echo "code_cal = $&ccal"
echo "code_1060 = $&chi"
echo "code_940 = $&clo"
echo "q_cal_e = $&q_cal_e"
echo "q_1060_e = $&q_1060_e"
echo "q_940_e = $&q_940_e"
set ccal_s = "$&ccal"
set chi_s = "$&chi"
set clo_s = "$&clo"

* ---- The transient: ramp, release, calibration, reset, calibration with the detector charge ----
alterparam op_on = 0
alterparam c_cal = $ccal_s
reset
save v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) v(disc_out)
tran 2n 88u 0 10n
let vh = v(vdd)[length(v(vdd))-1] / 2
meas tran t_done1 when v(cal_done)=$&vh rise=1
meas tran t_done2 when v(cal_done)=$&vh rise=2
meas tran t_edge when v(disc_out)=$&vh rise=1 from=77.8u to=78.4u
* the trim codes before the second reset and at the end
let code1 = 0
let code2 = 0
let weight = 16
foreach k 4 3 2 1 0
  meas tran b1 find v(trim$k) at=74.9u
  meas tran b2 find v(trim$k) at=87.9u
  let code1 = code1 + weight * (b1 gt vh)
  let code2 = code2 + weight * (b2 gt vh)
  let weight = weight / 2
end
let cal1 = (t_done1 - 64u) * 1e6
let cal2 = (t_done2 - 75.3u) * 1e6
let dq = (t_edge - 75.3u - 2.05u) * 1e9
let diff = code2 - code1
echo "cal_clean_us = $&cal1"
echo "cal_charge_us = $&cal2"
echo "charge_edge_after_fall_ns = $&dq"
echo "trim_clean = $&code1"
echo "trim_charge = $&code2"
echo "charge_trim_diff = $&diff"
.endc
.end
