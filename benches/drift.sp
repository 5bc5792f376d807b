* Goatrim drift bench: the threshold at a frozen trim code over temperature and supply

* Pulse thresholds, not DC trips: the drawn disc's pulse-to-DC ratio moves with temperature. Each
* search starts from the earlier thresholds' trend and doubles its step until the decision flips,
* then halves down to 2 e- of detector charge.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
* a 4 ns triangle carrying v(dq) electrons, starting at 200 ns, drawn out of `in`
Vdq dq 0 1000
Vdshape dshape 0 PWL(0 0 200n 0 202n 1 204n 0)
Bdet in 0 i = v(dq) * 1.602177e-19 / 2n * v(dshape)

* pins follow v(vdd), so that the supply steps move them too (the thr pins are rescaled by alter)
.include $ROOT/benches/thr_code.inc
* trim 31 at the operating point, 16 from 2 ns (as the latency bench)
Vtstep tstep 0 PWL(0 0 2n 0 3n 1)
Btrim4 trim4 0 v = v(vdd)
Btrim3 trim3 0 v = v(vdd) * (1 - v(tstep))
Btrim2 trim2 0 v = v(vdd) * (1 - v(tstep))
Btrim1 trim1 0 v = v(vdd) * (1 - v(tstep))
Btrim0 trim0 0 v = v(vdd) * (1 - v(tstep))
Vhalf half 0 0
* injector: calibration code 96; with v(injon) = 1 the plate goes up at 0.6 us and down at 1.6 us
Vinjon injon 0 0
Vinjw injw 0 PWL(0 0 0.6u 0 0.601u 1 1.6u 1 1.601u 0)
Binj inj 0 v = v(vdd) * v(injon) * v(injw)
Vc7 cal7 0 0
Bc6 cal6 0 v = v(vdd)
Bc5 cal5 0 v = v(vdd)
Vc4 cal4 0 0
Vc3 cal3 0 0
Vc2 cal2 0 0
Vc1 cal1 0 0
Vc0 cal0 0 0
* the circuit's temperature, read back
Btemp tprobe 0 v = temper
Rtemp tprobe 0 1meg

.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (disc_out, not disc: see the latency bench)

.control
* C_inj as built at this corner, as the latency bench measures it
alter vinjon dc = 1
save v(xafe.pa_out) v(xafe.tap_hi) v(xafe.tap_lo) v(vdd) v(tprobe)
tran 1n 1.8u
meas tran pa_d0 find v(xafe.pa_out) at=190n
meas tran pa_d1 find v(xafe.pa_out) at=320n
meas tran pa_i0 find v(xafe.pa_out) at=1.59u
meas tran pa_im find v(xafe.pa_out) at=1.29u
meas tran pa_i1 find v(xafe.pa_out) at=1.72u
meas tran tap_h find v(xafe.tap_hi) at=1.55u
meas tran tap_l find v(xafe.tap_lo) at=1.55u
meas tran tcorner find v(tprobe) at=1u
let step_d = pa_d1 - pa_d0
let step_i = pa_i1 - pa_i0 - (pa_i0 - pa_im) / 300n * 130n
let cact = step_i / step_d * 1000 * 1.602177e-19 / (tap_h - tap_l)
let cscale = 2.1497e-15 / cact
let cact_ff = cact * 1e15
echo "cinj_actual_ff = $&cact_ff"
set cscale_s = "$&cscale"
let vnom = v(vdd)[0]
set vnom_s = "$&vnom"
set tc_s = "$&tcorner"
alter vinjon dc = 0
save v(disc_out) v(vdd)

* every vector that outlives a transient is in the const plot
setplot const
let tcorner = $tc_s
* the thr pins' levels at the corner's supply
let thrv = vector(6)
let thrv[0] = @vthr0[dc]
let thrv[1] = @vthr1[dc]
let thrv[2] = @vthr2[dc]
let thrv[3] = @vthr3[dc]
let thrv[4] = @vthr4[dc]
let thrv[5] = @vthr5[dc]

* the five points: temperature, supply over the corner's, and the threshold found (detector e-)
let ptemp = vector(5)
let pvdd = vector(5)
let pq = vector(5)
let ptemp[0] = 27
let ptemp[1] = -30
let ptemp[2] = 70
let ptemp[3] = tcorner
let ptemp[4] = tcorner
let pvdd[0] = 1
let pvdd[1] = 1
let pvdd[2] = 1
let pvdd[3] = 0.95
let pvdd[4] = 1.05
let nruns = 0
foreach p 0 1 2 3 4
  setplot const
  let tmp = ptemp[$p]
  set tset = "$&tmp"
  option temp=$tset
  let vset = pvdd[$p] * $vnom_s
  alter vdd dc = $&vset
  let tmp = thrv[0] * pvdd[$p]
  alter vthr0 dc = $&tmp
  let tmp = thrv[1] * pvdd[$p]
  alter vthr1 dc = $&tmp
  let tmp = thrv[2] * pvdd[$p]
  alter vthr2 dc = $&tmp
  let tmp = thrv[3] * pvdd[$p]
  alter vthr3 dc = $&tmp
  let tmp = thrv[4] * pvdd[$p]
  alter vthr4 dc = $&tmp
  let tmp = thrv[5] * pvdd[$p]
  alter vthr5 dc = $&tmp
* a run that fires stops at its first point past vdd/2
  delete all
  let vdh = vset / 2
  set vdh_s = "$&vdh"
  stop when v(disc_out) > $vdh_s

* prediction and first step: 1000 e- at the first point, then from the points before
  let qe = 1000
  let qs = 128
  let tnom = pq[0]
  if tcorner < 0
    let tnom = pq[1]
  end
  if tcorner > 50
    let tnom = pq[2]
  end
  if $p = 1
    let qe = pq[0]
    let qs = 32
  end
  if $p = 2
    let qe = pq[0] + (pq[0] - pq[1]) * 43 / 57
    let qs = 32
  end
  if $p = 3
    let qe = tnom
    let qs = 32
  end
  if $p = 4
    let qe = 2 * tnom - pq[3]
    let qs = 32
  end

* gallop from the prediction, the step doubling, until the decision flips; then halve the bracket
* to 2 e- (lo does not fire, hi fires)
  let lo = -1
  let hi = -1
  let q = qe
  let w = 1000
  while w > 2
    if q < 0
      let q = 0
    end
    set qm = "$&q"
    alter vdq dc = $qm
    tran 1n 1.4u 0 5n
    let vmax = vecmax(v(disc_out))
    set vmax_s = "$&vmax"
    setplot const
    let nruns = nruns + 1
    if $vmax_s > vdh
      let hi = q
      if q <= 0
        let lo = 0
      end
      if lo < 0
        let q = q - qs
        let qs = 2 * qs
      end
    else
      let lo = q
      if hi < 0
        let q = q + qs
        let qs = 2 * qs
      end
    end
    if q > 20000
      let lo = q
      let hi = q
    end
    if lo >= 0
      if hi >= 0
        let w = hi - lo
        let q = (lo + hi) / 2
      end
    end
  end
  let pq[$p] = (lo + hi) / 2
end

* injector-nominal electrons
setplot const
let thr = pq * $cscale_s
let tcold = thr[1]
let troom = thr[0]
let thot = thr[2]
echo "thr16_cold_e = $&tcold"
echo "thr16_room_e = $&troom"
echo "thr16_hot_e = $&thot"
let s1 = abs(troom - tcold) / 57
let s2 = abs(thot - troom) / 43
let dk = s1
if s2 > s1
  let dk = s2
end
echo "drift_cold_e_per_k = $&s1"
echo "drift_hot_e_per_k = $&s2"
echo "drift_e_per_k = $&dk"
let tnom = troom
if tcorner < 0
  let tnom = tcold
end
if tcorner > 50
  let tnom = thot
end
let tlow = thr[3]
let thigh = thr[4]
echo "thr16_vlow_e = $&tlow"
echo "thr16_vhigh_e = $&thigh"
let d1 = abs(tlow - tnom)
let d2 = abs(thigh - tnom)
let ds = d1
if d2 > d1
  let ds = d2
end
echo "supply_drift_e = $&ds"
echo "search_runs = $&nruns"
.endc
.end
