Goatrim noise bench: gain, peaking, ENC and decision noise of goatrim_afe as in the channel

.param cal_code=94
* detector pulse: a 4 ns triangle of q_det electrons drawn out of `in`
* fixed at 1000 e- from 2.3 us (the measures below repeat both)
.param q_det=1000 t_det=2.3u
.param ipk={q_det*1.602177e-19/2n}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
Idet in 0 DC 0 AC 1 PWL(0 0 {t_det} 0 {t_det+2n} {ipk} {t_det+4n} 0)
* shot noise of the 10 pA (2qI) as the thermal noise of 2kT/(q x 10 pA), AC-coupled
Rshot in nshot {2*1.380649e-23*(273.15+temper)/(1.602177e-19*10p)}
Cshot nshot 0 10n

* pins: global threshold code, trim 16, half 0, a fixed calibration code, inj high until 0.3 us (the
* transient starts at the operating point, at rest)
.include $ROOT/benches/thr_code.inc
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vhalf half 0 0
Vinj inj 0 PWL(0 {vdd} 0.3u {vdd} 0.302u 0)
Vc7 cal7 0 {vdd*(floor(cal_code/128)-2*floor(cal_code/256))}
Vc6 cal6 0 {vdd*(floor(cal_code/64)-2*floor(cal_code/128))}
Vc5 cal5 0 {vdd*(floor(cal_code/32)-2*floor(cal_code/64))}
Vc4 cal4 0 {vdd*(floor(cal_code/16)-2*floor(cal_code/32))}
Vc3 cal3 0 {vdd*(floor(cal_code/8)-2*floor(cal_code/16))}
Vc2 cal2 0 {vdd*(floor(cal_code/4)-2*floor(cal_code/8))}
Vc1 cal1 0 {vdd*(floor(cal_code/2)-2*floor(cal_code/4))}
Vc0 cal0 0 {vdd*(cal_code-2*floor(cal_code/2))}

.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (disc_out, not disc: signoff takes a deck line that names a drawn cell as an instance of it)

.control
* .noise first: an operating point solved from scratch (after a transient the solve does not start)
op
let disc_op_v = v(disc_out)
print disc_op_v
noise v(xafe.sh_out) Idet dec 20 10 1g
let vn_sh = onoise_total
set vnsh = "$&vn_sh"
* the decision node: the disc's first-stage differential output
noise v(xafe.xdisc.a, xafe.ith) Idet dec 20 10 1g
let vn_dn = onoise_total
set vndn = "$&vn_dn"

save v(xafe.sh_out) v(xafe.pa_out) v(xafe.pa_f) v(xafe.vref) v(xafe.tap_hi) v(xafe.tap_lo)
+ v(xafe.xdisc.a) v(xafe.ith) v(in) v(xafe.vpz) v(xafe.xcsa.vg) i(vdd) v(disc_out) v(vdd)
tran 1n 3.75u
* sh_out for the datasheet's plot (the detector's 1000 e- pulse at 2.3 us), in the run's own folder
wrdata sh_out.dat v(xafe.sh_out)
* at rest, before the injection at 0.3 us
meas tran idd avg i(vdd) from=0.1u to=0.25u
meas tran sh_base find v(xafe.sh_out) at=0.28u
meas tran vref_v find v(xafe.vref) at=0.28u
meas tran pa_base_v find v(xafe.pa_out) at=0.28u
meas tran paf_base_v find v(xafe.pa_f) at=0.28u
meas tran vpz_v find v(xafe.vpz) at=0.28u
meas tran vg_v find v(xafe.xcsa.vg) at=0.28u
meas tran in_v find v(in) at=0.28u
meas tran tap_hi_v find v(xafe.tap_hi) at=0.28u
meas tran tap_lo_v find v(xafe.tap_lo) at=0.28u
let dn = v(xafe.xdisc.a) - v(xafe.ith)
meas tran dn_base find dn at=0.28u
* injector step at 0.3 us (electrons): sh_out falls, the decision node rises
meas tran sh_min min v(xafe.sh_out) from=0.3u to=1.8u
meas tran dn_max max dn from=0.3u to=1.8u
meas tran sh_2us find v(xafe.sh_out) at=2.25u
* detector pulse at 2.3 us
meas tran sh_b2 find v(xafe.sh_out) at=2.3u
meas tran sh_min2 min v(xafe.sh_out) from=2.3u to=3.7u
meas tran t_min2 when v(xafe.sh_out)='sh_min2+1e-7' fall=1 from=2.3u to=3.7u
meas tran pa_b2 find v(xafe.pa_out) at=2.3u
meas tran pa_max2 max v(xafe.pa_out) from=2.3u to=3.7u
let q_inj_nom = 2.1497e-15 * (tap_hi_v - tap_lo_v) / 1.602177e-19
let gain_mv_ke = (sh_base - sh_min) / q_inj_nom * 1e6
let gain_det_mv_ke = (sh_b2 - sh_min2) / 1000 * 1e6
let pa_mv_ke = (pa_max2 - pa_b2) / 1000 * 1e6
let dn_mv_ke = (dn_max - dn_base) / q_inj_nom * 1e6
let peak_ns = (t_min2 - 2.3u) * 1e9
meas tran vdd_v find v(vdd) at=0.2u
let power_uw = -idd * vdd_v * 1e6
let sh_offset_mv = (sh_base - vref_v) * 1000
let tail_2us_e = (sh_2us - sh_base) / (sh_base - sh_min) * q_inj_nom
let pa_minus_vref_v = pa_base_v - vref_v
* ENC in detector electrons; decision noise in injector-nominal electrons
let enc_e = $vnsh / (gain_det_mv_ke * 1e-6)
let enc_decision_e = $vndn / (dn_mv_ke * 1e-6)
print q_inj_nom gain_mv_ke gain_det_mv_ke pa_mv_ke dn_mv_ke peak_ns power_uw sh_offset_mv tail_2us_e
print pa_base_v paf_base_v vpz_v vg_v in_v pa_minus_vref_v
print enc_e enc_decision_e
.endc
.end
