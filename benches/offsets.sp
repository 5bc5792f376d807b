* Goatrim offsets bench: one mismatch sample's threshold before and after trim (method: Goatrim: design notes)
* goatrim_afe as in the channel deck, no other kit device: a seed is the same chip in both.
* V1: the disc's first-stage differential output (sh_out side minus vref side); the disc fires at V1*.

* itl2 = 20: a DC step that Newton does not solve in 20 iterations falls back to gmin stepping, whose
* steps get 20 each too, so an operating point or a trim-code jump costs some 300 to 500 iterations
* (with 400, some 1100 to 1500: 2.5 times a sample's). The fine trip sweep gets 50 (see there).
* srcsteps = 10: source stepping where gmin stepping fails; rshunt (1e15 ohm, 1 fA at 1 V) keeps the
* ladder's switched-off taps from making the first matrix singular. gmin = 1e-15: with the default
* 1e-12 the coarse sweep lost tt sample 95 at its trim-0-and-half step after the bias's 2/16 um units;
* the figures of samples 1, 2 and 91 are the same to five digits either way.
.option itl2=20 srcsteps=10 rshunt=1e15 gmin=1e-15

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
* the detector as in the channel; Bsel (below) and Bfine the DC knobs that move sh_out toward the
* threshold
Cdet in 0 200f
Ileak in 0 DC 10p AC 1
* the fine trip sweep's current, stepped by vfine: 0 at vfine 0, steps of 25 % from 17 pA (0.25 nA x
* 1.25^(vfine - 13)) up to vfine = v(flead), then v(flo) + 16 pA x (vfine - v(flead) - 1)
Vfine vfine 0 0
Vflead flead 0 0
Vflo flo 0 0
Bfine in 0 i = v(vfine) < 0.5 ? 0 : (v(vfine) < v(flead) + 0.5 ? 0.25n * pow(1.25, v(vfine) - 13) :
+ v(flo) + 16p * (v(vfine) - v(flead) - 1))

.include $ROOT/benches/thr_code.inc
.func bitof(c, j) {floor(c/2**j) - 2*floor(c/2**(j+1))}
* Pins from sources that the control section alters (no reset, so the netlist is read once). Trim
* pins from one swept selector vsel, so that the rest states and the coarse trip are one DC sweep
* (msel = 1): vsel 0: trim 16; 1: trim 0; 2: trim 0 and half; 3: trim 31; 4..19: trim 16 and a DC
* current 0.25 nA x 1.25^(vsel - 4) drawn out of `in` (to 7.1 nA). With msel = 0: the trim code
* v(trimc), half v(halfon), and Bfine alone.
Vsel vsel 0 0
Vmsel msel 0 1
Vtrimc trimc 0 16
Vhalfon halfon 0 0
Bsel in 0 i = v(msel) * (v(vsel) > 3.5 ? 0.25n * pow(1.25, v(vsel) - 4) : 0)
.subckt trimbit out vsel msel trimc k=0 vh=1.2
B1 out 0 v = {vh} * (v(msel) > 0.5 ? (abs(v(vsel) - 1) < 0.5 || abs(v(vsel) - 2) < 0.5 ? 0 :
+ (abs(v(vsel) - 3) < 0.5 ? 1 : {bitof(16, k)})) : floor(v(trimc) / {2**k} + 0.01) - 2 * floor(v(trimc) / {2**(k+1)} + 0.01))
.ends
Xtrim4 trim4 vsel msel trimc trimbit k=4 vh={vdd}
Xtrim3 trim3 vsel msel trimc trimbit k=3 vh={vdd}
Xtrim2 trim2 vsel msel trimc trimbit k=2 vh={vdd}
Xtrim1 trim1 vsel msel trimc trimbit k=1 vh={vdd}
Xtrim0 trim0 vsel msel trimc trimbit k=0 vh={vdd}
Bhalf half 0 v = {vdd} * (v(msel) > 0.5 ? (abs(v(vsel) - 2) < 0.5 ? 1 : 0) : v(halfon))
* the calibration code (0 in the selector sweep)
Vcal7 cal7 0 0
Vcal6 cal6 0 0
Vcal5 cal5 0 0
Vcal4 cal4 0 0
Vcal3 cal3 0 0
Vcal2 cal2 0 0
Vcal1 cal1 0 0
Vcal0 cal0 0 0
* inj: with v(injon) = 1 the plate starts up (tap_hi) and falls at 20 ns (the PWL source sets the
* transient's break points). The hole pulse that precedes the fall by 1 us in the channel is left
* out: its tail at the fall is 0.07 mV of a 42 mV pulse (0.17 %, sh_out, tt, by hand on the front end
* of the drawn core)
Vinjon injon 0 0
Vinjw injw 0 PWL(0 {vdd} 20n {vdd} 21n 0)
Binj inj 0 v = v(injon) * v(injw)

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
* ---- one DC sweep: trim 16, 0, 0 with half, 31 (half flips alone: at trim 0 some samples rest next
* to their trip, where a jump from trim 31 did not converge, tt sample 104 of commit 4e3b0cf), then the coarse trip sweep at trim 16 (0.25 nA to
* 7.1 nA in steps of 25 %; without mismatch the disc fires at 0.77 to 2.1 nA over the corners, commit
* 348d6e0, and at tt at 1.1 to 1.9 nA in CI's two samples and seed 7's; 0.25 nA is a threshold some
* five sigma below the mismatch's at tt: a sample whose disc does not fire in the sweep fails).
* Steps of equal ratio take Newton half the iterations of equal steps (0.25 nA: some 120 a point; the
* reset device at `in` is in weak inversion). The taps from the ladder's own nodes at the first
* point: the ladder carries no DC current into the taps, so tap_hi of upper nibble a is node 16 (a + 1)
* (ilad for a = 15) and tap_lo of lower nibble b is node 16 - b, whatever the code ----
save v(xafe.xladder.n[16]) v(xafe.xladder.n[32]) v(xafe.xladder.n[48]) v(xafe.xladder.n[64])
+ v(xafe.xladder.n[80]) v(xafe.xladder.n[96]) v(xafe.xladder.n[112]) v(xafe.xladder.n[128])
+ v(xafe.xladder.n[144]) v(xafe.xladder.n[160]) v(xafe.xladder.n[176]) v(xafe.xladder.n[192])
+ v(xafe.xladder.n[208]) v(xafe.xladder.n[224]) v(xafe.xladder.n[240]) v(xafe.ilad)
+ v(xafe.xladder.n[15]) v(xafe.xladder.n[14]) v(xafe.xladder.n[13]) v(xafe.xladder.n[12])
+ v(xafe.xladder.n[11]) v(xafe.xladder.n[10]) v(xafe.xladder.n[9]) v(xafe.xladder.n[8])
+ v(xafe.xladder.n[7]) v(xafe.xladder.n[6]) v(xafe.xladder.n[5]) v(xafe.xladder.n[4])
+ v(xafe.xladder.n[3]) v(xafe.xladder.n[2]) v(xafe.xladder.n[1])
+ v($v1p) v($v1n) v(disc_out) v(xafe.sh_out) i(vdd) v(vdd)
* the coarse sweep's trim-code jumps get itl2 = 400: with 20, one of 256 tt samples found no
* solution at its first jump (sample 91, with the start-up kick capacitor)
option itl2=400
dc vsel 0 19 1
option itl2=20
let n = 0
while n < 16
  if n < 15
    let j = 16 * (n + 1)
    set js = "$&j"
    let tmp = "xafe.xladder.n[$js]"
  else
    let tmp = v(xafe.ilad)
  end
  let const.vhi[n] = tmp[0]
  let j = 16 - n
  set js = "$&j"
  let tmp = "xafe.xladder.n[$js]"
  let const.vlo[n] = tmp[0]
  let n = n + 1
end
let vdh = v(vdd)[0] / 2
set vdh_s = "$&vdh"
meas dc vsel_fire when v(disc_out)=$vdh_s rise=1 from=3.5
* the first point at or past the crossing, and the one before it
let i_fire = 0.25n * 1.25^(ceil(vsel_fire) - 4)
let i_below = i_fire / 1.25
set ifire_s = "$&i_fire"
set ibelow_s = "$&i_below"
* the supply power at rest, trim 16 (iref from its own source), and the rest of sh_out and V1
let ivdd = i(vdd)
let vvdd = v(vdd)
let power_uw = 0 - ivdd[0] * vvdd[0] * 1e6
let vdv = vvdd[0]
set vdv_s = "$&vdv"
echo "power_uw = $&power_uw"
let shs = v(xafe.sh_out)
let v1s = v($v1p) - v($v1n)
let sh_rest_mv = shs[0] * 1000
let v1_rest16_mv = v1s[0] * 1000
echo "sh_rest_mv = $&sh_rest_mv"
echo "v1_rest16_mv = $&v1_rest16_mv"
let const.v1r[0] = v1s[1]
let const.v1r[1] = v1s[3]
let const.v1r[2] = v1s[2]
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

* ---- decision noise at V1, trim 16, at rest, at the calibration code ----
alter vmsel dc = 0
alter vtrimc dc = 16
let k = 0
while k < 8
  let bit = floor(ccal / 2^k) - 2 * floor(ccal / 2^(k + 1))
  let vb = bit * $vdv_s
  set ks = "$&k"
  alter vcal$ks dc = $&vb
  let k = k + 1
end
* (the sweep's save list would leave the noise analysis nothing to save)
delete all
noise v($v1p, $v1n) Ileak dec 10 1k 1g
let v1_noise_mv = onoise_total * 1000
echo "v1_noise_mv = $&v1_noise_mv"

* ---- A: V1's rise for the calibration charge over its rest, at trim 31 so that the disc does not
* switch (the trim current enters the loads only, so A does not depend on the code) ----
alter vtrimc dc = 31
alter vinjon dc = 1
delete all
save v($v1p) v($v1n) v(xafe.sh_out)
tran 5n 0.45u
let v1t = v($v1p) - v($v1n)
meas tran v1_rest31 find v1t at=15n
meas tran v1_peak max v1t from=21n to=0.45u
let a_v1_mv = (v1_peak - v1_rest31) * 1000
echo "a_v1_mv = $&a_v1_mv"
meas tran sh_rest31 find v(xafe.sh_out) at=15n
meas tran sh_low min v(xafe.sh_out) from=21n to=0.45u
let a_sh_mv = (sh_rest31 - sh_low) * 1000
echo "a_sh_mv = $&a_sh_mv"
alter vinjon dc = 0

* ---- V1*: the fine trip sweep at trim 16 and the calibration code (16 pA, ~6 e-), from 0.35 nA below
* the last coarse point before the crossing to the first coarse point past it. The disc has
* hysteresis (0.10 nA at tt sample 1, 0.40 nA at ff_hot sample 30008), and an operating point inside
* it may land on either branch: that sample's sweep, started at its window, began high 0.38 nA below
* its trip. So the sweep starts at rest and climbs in steps of 25 % to the window, which it enters on
* the lower branch. Those steps start at 17 pA, because a first step to 0.25 nA falls back to gmin
* stepping. itl2 = 50, so that no 16 pA step falls back to an operating point inside the
* hysteresis ----
option itl2=50
alter vtrimc dc = 16
delete all
save v($v1p) v($v1n) v(disc_out) v(xafe.sh_out)
let i_lo = max($ibelow_s - 0.35n, 0)
let i_hi = $ifire_s + 0.01n
let nlead = 0
while 0.25n * 1.25^(nlead - 12) < i_lo
  let nlead = nlead + 1
end
let kstart = nlead + 1
let kstop = kstart + floor((i_hi - i_lo) / 16p)
alter vflead dc = $&nlead
alter vflo dc = $&i_lo
set ilo_s = "$&i_lo"
set ihi_s = "$&i_hi"
set kstart_s = "$&kstart"
dc vfine 0 $&kstop 1

* a trip outside the window, or one that disagrees with the coarse sweep's, fails the run
let v1d = v($v1p) - v($v1n)
let klast = length(v(disc_out)) - 1
let dstart = v(disc_out)[$kstart_s]
let dlast = v(disc_out)[$&klast]
if dstart > $vdh_s
  echo "offsets: error: disc_out is high at the fine window's start, $ilo_s A"
  quit 1
end
if dlast < $vdh_s
  echo "offsets: error: the disc did not fire in the fine window, up to $ihi_s A"
  quit 1
end
meas dc k_fire when v(disc_out)=$vdh_s rise=1 from=$kstart_s
let i_fire2 = $ilo_s + 16p * (k_fire - $kstart_s)
echo "i_fire2 = $&i_fire2"
if i_fire2 < $ibelow_s - 16p
  echo "offsets: error: the fine sweep fired below $ibelow_s A, where the coarse sweep did not"
  quit 1
end
meas dc v1_star find v1d at=k_fire
meas dc sh_star find v(xafe.sh_out) at=k_fire
let v1_star_mv = v1_star * 1000
let sh_star_mv = sh_star * 1000
echo "v1_star_mv = $&v1_star_mv"
echo "sh_star_mv = $&sh_star_mv"
.endc
.end
