* Goatrim offsets bench: one mismatch sample's threshold before and after trim (method: Goatrim: design notes)
* goatrim_afe as in the channel deck, no other kit device: a seed is the same chip in both.
* V1: the disc's first-stage differential output (sh_out side minus vref side); the disc fires at V1*.

.param trim_code=16 half_on=0 c_cal=0 msel=0 inj_on=0 idc=0
* itl2: Newton follows the code steps of the DC sweeps without gmin stepping; rshunt (1e15 ohm, 1 fA
* at 1 V) keeps the ladder's switched-off taps from making the first matrix singular. Same figures to
* five digits as without, at a third of the time (tt sample 5, by hand).
.option itl2=400 rshunt=1e15

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
* the detector as in the channel; Idc is the DC knob that moves sh_out toward the threshold
Cdet in 0 200f
Ileak in 0 DC 10p AC 1
Idc in 0 {idc}

.include $ROOT/benches/thr_code.inc
.func bitof(c, j) {floor(c/2**j) - 2*floor(c/2**(j+1))}
* Pins from one swept selector vsel, so that a set of codes is one DC sweep (msel = 1):
*  vsel 0..15: both nibbles of the calibration code equal vsel (code 17 vsel), trim 16;
*  vsel 16: trim 0; 17: trim 31; 18: half alone (the calibration code does not move V1 at rest).
* With msel = 0: trim_code, half_on and c_cal as set.
Vsel vsel 0 0
.subckt trimbit out vsel k=0 code=16 msel=0 vh=1.2
B1 out 0 v = {vh} * ({msel} == 1 ? (v(vsel) < 15.5 ? {bitof(16, k)} : (abs(v(vsel) - 17) < 0.5 ? 1 : 0)) : {bitof(code, k)})
.ends
Xtrim4 trim4 vsel trimbit k=4 code={trim_code} msel={msel} vh={vdd}
Xtrim3 trim3 vsel trimbit k=3 code={trim_code} msel={msel} vh={vdd}
Xtrim2 trim2 vsel trimbit k=2 code={trim_code} msel={msel} vh={vdd}
Xtrim1 trim1 vsel trimbit k=1 code={trim_code} msel={msel} vh={vdd}
Xtrim0 trim0 vsel trimbit k=0 code={trim_code} msel={msel} vh={vdd}
Bhalf half 0 v = {vdd} * ({msel} == 1 ? (abs(v(vsel) - 18) < 0.5 ? 1 : 0) : {half_on})
.subckt calbit out vsel k=0 c=0 msel=0 vh=1.2
.param j={k - 4*floor(k/4)}
B1 out 0 v = {vh} * ({msel} == 1 ? (v(vsel) < 15.5 ? floor(v(vsel) / ({2**j}) + 0.01) - 2 * floor(v(vsel) / ({2**(j+1)}) + 0.01) : 0) : {bitof(c, k)})
.ends
Xcal7 cal7 vsel calbit k=7 c={c_cal} msel={msel} vh={vdd}
Xcal6 cal6 vsel calbit k=6 c={c_cal} msel={msel} vh={vdd}
Xcal5 cal5 vsel calbit k=5 c={c_cal} msel={msel} vh={vdd}
Xcal4 cal4 vsel calbit k=4 c={c_cal} msel={msel} vh={vdd}
Xcal3 cal3 vsel calbit k=3 c={c_cal} msel={msel} vh={vdd}
Xcal2 cal2 vsel calbit k=2 c={c_cal} msel={msel} vh={vdd}
Xcal1 cal1 vsel calbit k=1 c={c_cal} msel={msel} vh={vdd}
Xcal0 cal0 vsel calbit k=0 c={c_cal} msel={msel} vh={vdd}
* inj: with inj_on = 1 the plate starts up (tap_hi) and falls at 20 ns. The hole pulse that precedes the
* fall by 1 us in the channel is left out: its tail at the fall is 0.07 mV of a 42 mV pulse (0.17 %,
* sh_out, tt, by hand on the front end of issue 6)
Vinj inj 0 PWL(0 {vdd*inj_on} 20n {vdd*inj_on} 21n 0)

.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (the disc output's net is disc_out, not disc: signoff takes a deck line that names a drawn cell's
* name as an instance of it, and would rename this instance's probes for the extracted disc)

.control
* V1 and its two nodes
set v1p = xafe.xdisc.a
set v1n = xafe.ith
setplot const
let vhi = vector(16)
let vlo = vector(16)
let v1r = vector(3)
* ---- one DC sweep: both nibbles of the calibration code through 0..15, then trim 0, 31, half ----
alterparam msel = 1
reset
save v(xafe.tap_hi) v(xafe.tap_lo) v($v1p) v($v1n)
dc vsel 0 18 1
let th = v(xafe.tap_hi)
let tl = v(xafe.tap_lo)
let v1s = v($v1p) - v($v1n)
let n = 0
while n < 16
  let const.vhi[n] = th[n]
  let const.vlo[n] = tl[n]
  let n = n + 1
end
let const.v1r[0] = v1s[16]
let const.v1r[1] = v1s[17]
let const.v1r[2] = v1s[18]
setplot const
let qn = 2.1497e-15 / 1.602177e-19
let best = 1e9
let ccal = 0
let c = 0
while c < 256
  let a = floor(c / 16)
  let b = c - 16 * a
  let q = qn * (vhi[a] - vlo[b])
  if abs(q - 1000) < best
    let best = abs(q - 1000)
    let ccal = c
  end
  let c = c + 1
end
let q_cal_e = qn * (vhi[floor(ccal/16)] - vlo[ccal - 16*floor(ccal/16)])
echo "code_cal = $&ccal"
echo "q_cal_e = $&q_cal_e"
set ccal_s = "$&ccal"

setplot const
let r0 = v1r[0] * 1000
let s31 = (v1r[1] - v1r[0]) * 1000
let sh = (v1r[2] - v1r[0]) * 1000
echo "v1_rest0_mv = $&r0"
echo "v1_step31_mv = $&s31"
echo "v1_stephalf_mv = $&sh"

* ---- decision noise at V1, trim 16, at rest ----
alterparam msel = 0
alterparam c_cal = $ccal_s
alterparam trim_code = 16
reset
op
let power_uw = 0 - i(vdd) * v(vdd) * 1e6
echo "power_uw = $&power_uw"
noise v($v1p, $v1n) Ileak dec 10 1k 1g
let v1_noise_mv = onoise_total * 1000
echo "v1_noise_mv = $&v1_noise_mv"

* ---- A: V1's rise for the calibration charge over its rest, at trim 31 so that the disc does not
* switch (the trim current enters the loads only, so A does not depend on the code) ----
alterparam trim_code = 31
alterparam inj_on = 1
reset
save v($v1p) v($v1n) v(xafe.sh_out)
tran 5n 0.85u
let v1t = v($v1p) - v($v1n)
meas tran v1_rest31 find v1t at=15n
meas tran v1_peak max v1t from=21n to=0.85u
let a_v1_mv = (v1_peak - v1_rest31) * 1000
echo "a_v1_mv = $&a_v1_mv"
meas tran sh_rest31 find v(xafe.sh_out) at=15n
meas tran sh_low min v(xafe.sh_out) from=21n to=0.85u
let a_sh_mv = (sh_rest31 - sh_low) * 1000
echo "a_sh_mv = $&a_sh_mv"
alterparam inj_on = 0

* ---- V1*: a DC current drawn out of `in` moves sh_out down until the disc fires (trim 16): a coarse
* sweep, then a fine one (8 pA, ~3 e-) from 0.6 nA before the coarse crossing (outside the
* hysteresis) ----
alterparam trim_code = 16
reset
save v($v1p) v($v1n) v(disc_out) v(xafe.sh_out)
dc idc 0 20n 0.2n
let shs = v(xafe.sh_out)
let v1c = v($v1p) - v($v1n)
let sh_rest_mv = shs[0] * 1000
let v1_rest16_mv = v1c[0] * 1000
echo "sh_rest_mv = $&sh_rest_mv"
echo "v1_rest16_mv = $&v1_rest16_mv"
meas dc i_fire when v(disc_out)=0.6 rise=1
let i_lo = max(i_fire - 0.6n, 0)
let i_hi = i_fire + 0.2n
set ilo_s = "$&i_lo"
set ihi_s = "$&i_hi"
dc idc $ilo_s $ihi_s 8p
let v1d = v($v1p) - v($v1n)
meas dc i_fire2 when v(disc_out)=0.6 rise=1
meas dc v1_star find v1d at=i_fire2
meas dc sh_star find v(xafe.sh_out) at=i_fire2
let v1_star_mv = v1_star * 1000
let sh_star_mv = sh_star * 1000
echo "v1_star_mv = $&v1_star_mv"
echo "sh_star_mv = $&sh_star_mv"
.endc
.end
