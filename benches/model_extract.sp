* Goatrim model bench, extraction: the front end's figures for the Verilog-A model, this corner and sample
* goatrim_afe as in the channel deck (instance Xafe, same node order, no other kit device: the same
* seed is the same chip); the logic is replaced by sources. @HEADER@, @NETLIST@ and @ROOT@ are filled
* in by benches/model_bench.py.
* V1: the disc's first-stage differential output, v(xafe.xdisc.a) - v(xafe.ith).
.include @HEADER@
.include @NETLIST@

* as in the offsets bench: a code jump goes to gmin stepping after 20 iterations, operating points by
* source stepping, and 1 fA shunts keep the ladder's switched-off taps from a singular first matrix
.option itl2=20 srcsteps=10 rshunt=1e15

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
* detector charges: 4 ns triangles carrying v(dq) electrons (signed by the shape: -1 holes, +1 electrons),
* drawn out of `in`: one electron pulse at 50 ns (the filter's response), then 11 trials in the
* search's cadence, a hole pulse at T and the electron pulse at T + 1 us, T = 5.5 us + n x 1.8 us, and
* 2 us more from the seventh on (each new trim code has 2 us to settle before its first trial)
Vdq dq 0 1000
Vdsh dshape 0 PWL(0 0
+ 50n 0 52n 1 54n 0
+ 5.50u 0 5.502u -1 5.504u 0 6.50u 0 6.502u 1 6.504u 0
+ 7.30u 0 7.302u -1 7.304u 0 8.30u 0 8.302u 1 8.304u 0
+ 9.10u 0 9.102u -1 9.104u 0 10.10u 0 10.102u 1 10.104u 0
+ 10.90u 0 10.902u -1 10.904u 0 11.90u 0 11.902u 1 11.904u 0
+ 12.70u 0 12.702u -1 12.704u 0 13.70u 0 13.702u 1 13.704u 0
+ 14.50u 0 14.502u -1 14.504u 0 15.50u 0 15.502u 1 15.504u 0
+ 18.30u 0 18.302u -1 18.304u 0 19.30u 0 19.302u 1 19.304u 0
+ 20.10u 0 20.102u -1 20.104u 0 21.10u 0 21.102u 1 21.104u 0
+ 21.90u 0 21.902u -1 21.904u 0 22.90u 0 22.902u 1 22.904u 0
+ 23.70u 0 23.702u -1 23.704u 0 24.70u 0 24.702u 1 24.704u 0
+ 25.50u 0 25.502u -1 25.504u 0 26.50u 0 26.502u 1 26.504u 0)
Bdet in 0 i = v(dq) * 1.602177e-19 / 2n * v(dshape)
* the transient's next stop (a node, so that a resumed run stops again)
Vtn tn 0 1

.include @ROOT@/benches/thr_code.inc
* Pins from sources that the control section alters. With msel = 1, one swept selector vsel: 0..31 the
* trim code, 32 trim 16 and half, 33..133 trim 0 with a DC current out of `in` that rises in 30 pA steps
* to 1.5 nA and falls back (the disc's DC trip and its fall). With msel = 0: trim code v(trimc), no half.
Vsel vsel 0 0
Vmsel msel 0 1
Vtrimc trimc 0 31
Bsel in 0 i = v(msel) * (v(vsel) > 32.5 ? 30p * (v(vsel) < 83.5 ? v(vsel) - 33 : 133 - v(vsel)) : 0)
.subckt trimbit out vsel msel trimc k=0 vh=1.2
* (R1 C1: a 1 ns edge where the control section alters the code during the transient; an abrupt
* five-bit step once stopped it with 'timestep too small', tt sample 2)
R1 bi out 1k
C1 out 0 1p
B1 bi 0 v = {vh} * (v(msel) > 0.5 ? (v(vsel) > 32.5 ? 0 : (v(vsel) > 31.5 ? (k == 4 ? 1 : 0) :
+ floor(v(vsel) / {2**k} + 0.01) - 2 * floor(v(vsel) / {2**(k+1)} + 0.01))) :
+ floor(v(trimc) / {2**k} + 0.01) - 2 * floor(v(trimc) / {2**(k+1)} + 0.01))
.ends
Xtrim4 trim4 vsel msel trimc trimbit k=4 vh={vdd}
Xtrim3 trim3 vsel msel trimc trimbit k=3 vh={vdd}
Xtrim2 trim2 vsel msel trimc trimbit k=2 vh={vdd}
Xtrim1 trim1 vsel msel trimc trimbit k=1 vh={vdd}
Xtrim0 trim0 vsel msel trimc trimbit k=0 vh={vdd}
Bhalf half 0 v = {vdd} * v(msel) * (abs(v(vsel) - 32) < 0.5 ? 1 : 0)
* the calibration code: 0 in the sweep, the code nearest 1000 e- in the transient
Vcal7 cal7 0 0
Vcal6 cal6 0 0
Vcal5 cal5 0 0
Vcal4 cal4 0 0
Vcal3 cal3 0 0
Vcal2 cal2 0 0
Vcal1 cal1 0 0
Vcal0 cal0 0 0
* inj: with v(injon) = 1 the plate goes up at 1.05 us and falls at 2.05 us, as in the search: the
* calibration charge
Vinjon injon 0 0
Vinjw injw 0 PWL(0 0 1.05u 0 1.051u 1 2.05u 1 2.051u 0)
Binj inj 0 v = {vdd} * v(injon) * v(injw)

.include @ROOT@/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (the disc output's net is disc_out, not disc, as in the channel deck)

.control
set v1p = xafe.xdisc.a
set v1n = xafe.ith
setplot const
let vhi = vector(16)
let vlo = vector(16)
* ---- DC: V1 at rest for every trim code and half, then the disc's trip and fall at trim 0. The taps
* from the ladder's own nodes at the first point (the ladder carries no DC current into the taps:
* tap_hi of upper nibble a is node 16 (a + 1), ilad for a = 15; tap_lo of lower nibble b is node 16 - b)
save v(xafe.xladder.n[16]) v(xafe.xladder.n[32]) v(xafe.xladder.n[48]) v(xafe.xladder.n[64])
+ v(xafe.xladder.n[80]) v(xafe.xladder.n[96]) v(xafe.xladder.n[112]) v(xafe.xladder.n[128])
+ v(xafe.xladder.n[144]) v(xafe.xladder.n[160]) v(xafe.xladder.n[176]) v(xafe.xladder.n[192])
+ v(xafe.xladder.n[208]) v(xafe.xladder.n[224]) v(xafe.xladder.n[240]) v(xafe.ilad)
+ v(xafe.xladder.n[15]) v(xafe.xladder.n[14]) v(xafe.xladder.n[13]) v(xafe.xladder.n[12])
+ v(xafe.xladder.n[11]) v(xafe.xladder.n[10]) v(xafe.xladder.n[9]) v(xafe.xladder.n[8])
+ v(xafe.xladder.n[7]) v(xafe.xladder.n[6]) v(xafe.xladder.n[5]) v(xafe.xladder.n[4])
+ v(xafe.xladder.n[3]) v(xafe.xladder.n[2]) v(xafe.xladder.n[1])
+ v($v1p) v($v1n) v(xafe.sh_out) v(disc_out) v(in) v(vdd)
dc vsel 0 133 1
rusage time
rusage totiter
wrdata model_dc.dat v($v1p) v($v1n) v(xafe.sh_out) v(disc_out) v(in)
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
* (numbers pass from one plot to the next in shell variables)
let v1d = v($v1p) - v($v1n)
let v1r4 = v1d[4]
let v1r16 = v1d[16]
let vdh = v(vdd)[0] / 2
set v1r4_s = "$&v1r4"
set v1r16_s = "$&v1r16"
set vdh_s = "$&vdh"
meas dc sel_up when v(disc_out)=$vdh_s rise=1 from=32.6
meas dc sel_dn when v(disc_out)=$vdh_s fall=1 from=83.4
meas dc v1up find v1d at=sel_up
meas dc v1dn find v1d at=sel_dn
set v1up_s = "$&v1up"
echo "v1up_v = $&v1up"
echo "v1dn_v = $&v1dn"
* the calibration code nearest 1000 e-, the largest at or below 1060 e-, the smallest at or above 940 e-
* (charges referred to the injector's nominal 2.1497 fF, as in the channel deck)
setplot const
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
echo "code_cal = $&ccal"
echo "code_1060 = $&chi"
echo "code_940 = $&clo"
let th = vhi[floor(ccal / 16)]
let tl = vlo[ccal - 16 * floor(ccal / 16)]
echo "tap_hi_cal = $&th"
echo "tap_lo_cal = $&tl"
let th = vhi[floor(chi / 16)]
let tl = vlo[chi - 16 * floor(chi / 16)]
echo "tap_hi_1060 = $&th"
echo "tap_lo_1060 = $&tl"
let th = vhi[floor(clo / 16)]
let tl = vlo[clo - 16 * floor(clo / 16)]
echo "tap_hi_940 = $&th"
echo "tap_lo_940 = $&tl"
set ccal_s = "$&ccal"

* ---- Transient from an operating point at trim 31 (the disc can only rest low), calibration code on
* the pins: a 1000 e- detector pulse at 50 ns (the filter's response), the plate up at 1.05 us and down
* at 2.05 us (the injector against the detector), then the trials ----
alter vmsel dc = 0
alter vtrimc dc = 31
alter vinjon dc = 1
let k = 0
while k < 8
  let bit = floor($ccal_s / 2^k) - 2 * floor($ccal_s / 2^(k + 1))
  let vb = bit * 2 * $vdh_s
  set ks = "$&k"
  alter vcal$ks dc = $&vb
  let k = k + 1
end
alter vdq dc = 1000
alter vtn dc = 3.45u
delete all
save v($v1p) v($v1n) v(xafe.sh_out) v(disc_out) v(tn) v(xafe.tap_hi) v(xafe.tap_lo)
stop when time > v(tn)
* (a 50 ns largest step: the trials' figures as with 10 ns to within 4 e-, at two thirds of the time)
tran 1n 27.3u 0 50n
rusage time
rusage totiter
wrdata model_resp.dat v($v1p) v($v1n) v(xafe.sh_out)
let v1t = v($v1p) - v($v1n)
meas tran v1_0 find v1t at=49n
meas tran v1_pk max v1t from=50n to=0.4u
meas tran tap_h find v(xafe.tap_hi) at=2.0u
meas tran tap_l find v(xafe.tap_lo) at=3.0u
let dv_cal = tap_h - tap_l
echo "dv_cal_v = $&dv_cal"
* V1's rise per detector electron, and the DC distance to the trip in electrons at trims 4 and 16
let a_det = (v1_pk - v1_0) / 1000
let qdc4 = ($v1up_s - $v1r4_s) / a_det
let qdc16 = ($v1up_s - $v1r16_s) / a_det
echo "a_det_v_e = $&a_det"
echo "qdc4_e = $&qdc4"
echo "qdc16_e = $&qdc16"
* ---- Trials: the pulse threshold at trim 4 (6 halvings of 0.9 to 1.9 x its DC distance) and at trim 16
* (5 halvings of a window from trim 4's threshold: the DC step added, or the DC distance scaled, and
* 4 % beyond either). A trial fires if disc rises within 0.75 us of the electron pulse; its hole pulse
* must not fire. A new code is set 2.05 us before the first trial's hole pulse: the calibration's own
* code steps are the transistors' (model_trim compares them), not the trials'.
let ntrial = 0
let nfire = 0
let nmiss = 0
let nhole = 0
alter vtrimc dc = 4
let q_lo = 0.9 * qdc4
let q_hi = 1.9 * qdc4
while ntrial < 11
  if ntrial = 6
    let thr4 = (q_lo + q_hi) / 2
    echo "thr4_e = $&thr4"
    echo "thr4_fired = $&nfire"
    echo "thr4_missed = $&nmiss"
    let nfire = 0
    let nmiss = 0
    alter vtrimc dc = 16
    let e1 = thr4 + qdc16 - qdc4
    let e2 = thr4 * qdc16 / qdc4
    let q_lo = 0.96 * e1
    let q_hi = 1.04 * e2
    if e2 < e1
      let q_lo = 0.96 * e2
      let q_hi = 1.04 * e1
    end
  end
  let qm = (q_lo + q_hi) / 2
  alter vdq dc = $&qm
  let tt = 5.5u + ntrial * 1.8u
  if ntrial > 5
    let tt = tt + 2u
  end
  let te = tt + 1u
  let tstop = tt + 1.75u
  alter vtn dc = $&tstop
  resume
  meas tran dhole max v(disc_out) from=$&tt to=$&te
  meas tran dfire max v(disc_out) from=$&te to=$&tstop
  if dhole > $vdh_s
    let nhole = nhole + 1
  end
  if dfire > $vdh_s
    let q_hi = qm
    let nfire = nfire + 1
  else
    let q_lo = qm
    let nmiss = nmiss + 1
  end
  echo "trial $&ntrial q $&qm fired $&dfire"
  let ntrial = ntrial + 1
end
let thr16 = (q_lo + q_hi) / 2
echo "thr16_e = $&thr16"
echo "thr16_fired = $&nfire"
echo "thr16_missed = $&nmiss"
echo "hole_fired = $&nhole"
rusage time
rusage totiter
echo "extract_done = 1"
.endc
.end
