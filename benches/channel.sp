* Goatrim channel bench: goatrim_afe with the start-up logic through d_cosim (Verilator)
*
* Sequence: the supply and iref ramp from 0 in 2 us (no operating point is solved), en rises, reset is
* released at 64 us, once sh_out and the disc's first stage have settled (their offsets decay with ~10 us;
* at 44 us the drift between the search and the strobes still moved the threshold by ~35 e- at ss_cold),
* the channel calibrates at the calibration code nearest 1000 e-;
* then 4 strobes at the largest code at or below 1060 e-, 4 at the smallest code at or above 940 e-,
* 4 detector pulses of 1600 e- and 4 of 500 e-. The bench clock runs from 2 us before the release to
* the end (below).
* Charges are referred to the injector's nominal capacitance: Q = C_inj,nom x dV / q, with dV the tap
* step that this deck measures at its corner, at the settled operating point (the code pick below).
* The strobe copies the search's cadence: high for 10 clock periods, falling edges 18 periods apart;
* the calibration code changes only while strobe is low.
* The figures are computed by benches/channel_post.py from channel.dat and this deck's .param lines,
* among them the actual injected charge: 1600 e- times pa_out's step at a 1060 e- strobe over its step
* at a 1600 e- detector pulse, scaled to the calibration code.

* ---- calibration codes, set in the control section from the measured tap steps ----
.param c_cal=0 c_hi=0 c_lo=0 op_on=1

* ---- times (plain numbers: benches/channel_post.py reads them from this deck) ----
.param t_ramp=2u t_en=2.2u t_rel=64u t_stop=105u
.param t_code1=75.05u t_code2=81.9u
.param t_s0=75.3u t_sp=1.8u t_sh=1.0u
.param t_d0=89.7u t_d1=97.7u t_dp=2u
.param t_pw0=74.4u t_pw1=75u
* detector pulses: a 4 ns triangle carrying q electrons has a peak current of q x 1.602e-19 C / 2 ns
.param q_big=1600 q_small=500
.param ipk_big={q_big*1.602177e-19/2n} ipk_small={q_small*1.602177e-19/2n}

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
Idet in 0 DC 0 AC 1 PWL(0 0
+ {t_d0} 0 {t_d0+2n} {ipk_big} {t_d0+4n} 0
+ {t_d0+t_dp} 0 {t_d0+t_dp+2n} {ipk_big} {t_d0+t_dp+4n} 0
+ {t_d0+2*t_dp} 0 {t_d0+2*t_dp+2n} {ipk_big} {t_d0+2*t_dp+4n} 0
+ {t_d0+3*t_dp} 0 {t_d0+3*t_dp+2n} {ipk_big} {t_d0+3*t_dp+4n} 0
+ {t_d1} 0 {t_d1+2n} {ipk_small} {t_d1+4n} 0
+ {t_d1+t_dp} 0 {t_d1+t_dp+2n} {ipk_small} {t_d1+t_dp+4n} 0
+ {t_d1+2*t_dp} 0 {t_d1+2*t_dp+2n} {ipk_small} {t_d1+2*t_dp+4n} 0
+ {t_d1+3*t_dp} 0 {t_d1+3*t_dp+2n} {ipk_small} {t_d1+3*t_dp+4n} 0)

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

* ---- pins: the global threshold code (benches/thr_code.inc) and the calibration code ----
.include $ROOT/benches/thr_code.inc
* bit j of a code
.func bitof(c, j) {floor(c/2**j) - 2*floor(c/2**(j+1))}
* One calibration-code bit: bit k of c1 until t1, of c2 until t2, then of c3. vh is the high level.
.subckt calbit out k=0 c1=0 c2=0 c3=0 t1=1 t2=2 vh=1.2
.param a1={bitof(c1,k)} a2={bitof(c2,k)} a3={bitof(c3,k)}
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
adac [d_clkcell d_run d_gclk d_hit d_done d_half d_inj d_t4 d_t3 d_t2 d_t1 d_t0]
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

* ---- the logic's clock gate as transistors, on the channel's vdd: the routed block's clock_gate,
* the one cell that the bench's clock reaches, so that the power row counts the logic after
* calibration. Its enable is the RTL's own (run); the RTL keeps its own gclk for the function, and
* clock_edges counts edges of either. The bench's clock reaches this cell only from 1 us before the
* power window to its end: a clock on it throughout took the channel bench at tt from about 2.5 to 13
* minutes, since every edge is then an analog corner that the transient steps around. ----
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vclkwin clkwin 0 PWL(0 0 {t_pw0-1u} 0 {t_pw0-1u+1n} {vdd} {t_pw1} {vdd} {t_pw1+1n} 0)
aclkwin [clkwin] [d_clkwin] adcb
aclkcell [d_clk d_clkwin] d_clkcell and2
Bclk clk_src 0 v = v(l_clk)*v(vdd)
Rclk clk_src clk 1k
Brun run 0 v = v(l_run)*v(vdd)
* Vlogic measures the gate's share of vdd's current
Vlogic vdd vdd_logic 0
Xclock_gate gclk run clk vdd_logic vss sg13g2_and2_1
* routed loads, from the flow's 6_final.spef: gclk 10.0 fF of wire plus the tree root's input pin
* (sg13g2_buf_4 A, 3.7 fF, typical Liberty); clk 9.3 fF of wire to the port
Cgclk gclk 0 13.7f
Cclk clk 0 9.3f
Bgclk_any gclk_any 0 v = max(v(gclk), v(gclk_rtl))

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

* ---- The transient: ramp, reset release, calibration, strobes and detector pulses ----
alterparam op_on = 0
alterparam c_cal = $ccal_s
alterparam c_hi = $chi_s
alterparam c_lo = $clo_s
reset
save v(hit) v(cal_done) v(gclk_any) v(inj) v(strobe) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vdd) i(vlogic) v(vdd) v(xafe.sh_out) v(xafe.pa_out) v(xafe.vref)
tran 2n 105u 0 10n
wrdata channel.dat v(hit) v(cal_done) v(gclk_any) v(inj) v(strobe) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdd) v(xafe.sh_out) v(xafe.vref) v(vdd) v(xafe.pa_out)
* power after calibration, in a quiet window before the first strobe (t_pw0 to t_pw1); iref is not from vdd
meas tran idd_avg avg i(vdd) from=74.4u to=75u
let power = 0 - idd_avg * v(vdd)[length(v(vdd))-1] * 1e6
echo "power_uw = $&power"
meas tran ilogic_avg avg i(vlogic) from=74.4u to=75u
let logic_power = ilogic_avg * v(vdd)[length(v(vdd))-1] * 1e6
echo "logic_power_uw = $&logic_power"
* the resting sh_out against vref after calibration: an analog figure that mismatch moves
meas tran sh_base avg v(xafe.sh_out) from=74.4u to=75u
meas tran vref_avg avg v(xafe.vref) from=74.4u to=75u
let shb = (sh_base - vref_avg) * 1000
echo "sh_offset_mv = $&shb"
.endc
.end
