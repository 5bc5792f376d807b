* Goatrim latency and threshold bench: the whole analog channel, trim set from the pins
*
* The threshold at trim 0, 16 and 31 (half = 0), found by bisection on the charge of a detector
* pulse (a 4 ns triangle drawn out of `in`, electrons) to within 1 e-, then given in injector-nominal
* electrons, the unit of calibration and of the hit rows: a detector charge Q is Q x C_nom / C_inj
* injector-nominal electrons, with C_inj measured at the corner (below) and C_nom = 2.1497 fF; from
* them the trim range from code 16 up and down. Then the delay from the charge to disc's rising edge for a pulse
* 1/2 trim LSB (the mean LSB of codes 16 to 31 and 0 to 16, whichever is smaller) above the trim-16
* threshold, and a hole pulse of twice the threshold, which must not fire.
* The charge here comes from the detector source, so the injector plate's own settling (a few ns,
* inject bench) is not in the delay. The global threshold code is benches/thr_code.inc.

* The charge, the trim code and the plate are set by sources that the control section alters (no
* reset, so the netlist is read once): v(dq), the pulse's signed charge (electrons positive, holes
* negative); v(tc4)..v(tc0), the trim code's bits; v(injon), the plate. The unit waveforms are PWL
* sources, which set the transient's break points.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
* a 4 ns triangle carrying v(dq) electrons, starting at 200 ns, drawn out of `in`
Vdq dq 0 1000
Vdshape dshape 0 PWL(0 0 200n 0 202n 1 204n 0)
Bdet in 0 i = v(dq) * 1.602177e-19 / 2n * v(dshape)

.include $ROOT/benches/thr_code.inc
* the operating point is solved at trim 31, where the disc can only rest low, and the pins step to the
* code at 2 ns: at a low code the disc's rest can lie inside its hysteresis (trim 0 at ff_hot), and
* an operating point solved there may start it latched high
Vtstep tstep 0 PWL(0 0 2n 0 3n 1)
Vtc4 tc4 0 1
Vtc3 tc3 0 0
Vtc2 tc2 0 0
Vtc1 tc1 0 0
Vtc0 tc0 0 0
Btrim4 trim4 0 v = {vdd} * (1 - v(tstep) + v(tstep) * v(tc4))
Btrim3 trim3 0 v = {vdd} * (1 - v(tstep) + v(tstep) * v(tc3))
Btrim2 trim2 0 v = {vdd} * (1 - v(tstep) + v(tstep) * v(tc2))
Btrim1 trim1 0 v = {vdd} * (1 - v(tstep) + v(tstep) * v(tc1))
Btrim0 trim0 0 v = {vdd} * (1 - v(tstep) + v(tstep) * v(tc0))
Vhalf half 0 0
* injector: calibration code 96 on the pins; with v(injon) = 1 the plate goes up at 0.6 us and down
* at 1.6 us
Vinjon injon 0 0
Vinjw injw 0 PWL(0 0 0.6u 0 0.601u 1 1.6u 1 1.601u 0)
Binj inj 0 v = {vdd} * v(injon) * v(injw)
Vc7 cal7 0 0
Vc6 cal6 0 {vdd}
Vc5 cal5 0 {vdd}
Vc4 cal4 0 0
Vc3 cal3 0 0
Vc2 cal2 0 0
Vc1 cal1 0 0
Vc0 cal0 0 0

.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe
* (the disc output's net is disc_out, not disc: signoff takes a deck line that names a drawn cell's
* name as an instance of it, and would rename this instance's probes for the extracted disc)

.control
* C_inj as built at this corner (wiring to `in` included): pa_out's step for the injection at code 96
* against its step for a 1000 e- detector pulse at 200 ns, each read 120 ns after its edge less the
* line through the 300 ns before it, with the tap step read before the fall
alter vinjon dc = 1
save v(xafe.pa_out) v(xafe.tap_hi) v(xafe.tap_lo) v(vdd)
tran 1n 1.8u
meas tran pa_d0 find v(xafe.pa_out) at=190n
meas tran pa_d1 find v(xafe.pa_out) at=320n
meas tran pa_i0 find v(xafe.pa_out) at=1.59u
meas tran pa_im find v(xafe.pa_out) at=1.29u
meas tran pa_i1 find v(xafe.pa_out) at=1.72u
meas tran tap_h find v(xafe.tap_hi) at=1.55u
meas tran tap_l find v(xafe.tap_lo) at=1.55u
let step_d = pa_d1 - pa_d0
let step_i = pa_i1 - pa_i0 - (pa_i0 - pa_im) / 300n * 130n
let cact = step_i / step_d * 1000 * 1.602177e-19 / (tap_h - tap_l)
let cscale = 2.1497e-15 / cact
let cact_ff = cact * 1e15
echo "cinj_actual_ff = $&cact_ff"
set cscale_s = "$&cscale"
alter vinjon dc = 0
save v(disc_out) v(xafe.sh_out) v(xafe.vref)
* a run that fires stops at its first point past vdd/2 (the points up to it are the whole run's;
* 'stop when' pauses it, and the next analysis starts anew)
let vdh = v(vdd)[0] / 2
set vdh_s = "$&vdh"
stop when v(disc_out) > $vdh_s
* threshold at three trim codes by bisection on q, 10 halvings of 0..3000 (2.9 e-): fired = disc above
* vdd/2 within 1.2 us of the pulse
foreach code 16 0 31
  let b4 = floor($code/16) - 2*floor($code/32)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vtc4 dc = $&b4
  alter vtc3 dc = $&b3
  alter vtc2 dc = $&b2
  alter vtc1 dc = $&b1
  alter vtc0 dc = $&b0
  set lo = 0
  set hi = 3000
  set n = 0
  while $n < 10
    let mid = ($lo + $hi) / 2
    set qm = "$&mid"
    alter vdq dc = $qm
    tran 1n 1.4u 0 5n
    let vmax = vecmax(v(disc_out))
    let vd = v(vdd)[0]
    if vmax > vd / 2
      set hi = "$qm"
    else
      set lo = "$qm"
    end
    let k = $n + 1
    set n = "$&k"
  end
  let th = ($lo + $hi) / 2 * $cscale_s
  set thr_$code = "$&th"
end
echo "thr16_e = $thr_16"
echo "thr0_e = $thr_0"
echo "thr31_e = $thr_31"
let up = $thr_31 - $thr_16
let down = $thr_16 - $thr_0
echo "up_e = $&up"
echo "down_e = $&down"
let lsbu = up / 15
let lsbd = down / 16
let lsb = lsbu
if lsbd < lsbu
  let lsb = lsbd
end
echo "lsb_up_e = $&lsbu"
echo "lsb_down_e = $&lsbd"
set lsb_s = "$&lsb"
* the delay at 1/2 LSB over the trim-16 threshold
alter vtc4 dc = 1
alter vtc3 dc = 0
alter vtc2 dc = 0
alter vtc1 dc = 0
alter vtc0 dc = 0
let qd = ($thr_16 + $lsb_s / 2) / $cscale_s
set qd_s = "$&qd"
alter vdq dc = $qd_s
tran 1n 1.4u 0 5n
meas tran t_fire when v(disc_out)=0.5*v(vdd)[0] rise=1
let lat = (t_fire - 200n) * 1e9
echo "latency_ns = $&lat"
* a hole pulse of twice the threshold must not fire
let qh = 2 * $thr_16 / $cscale_s
set qh_s = "$&qh"
let qhn = 0 - $qh_s
alter vdq dc = $&qhn
tran 1n 1.4u 0 5n
let vmax = vecmax(v(disc_out))
let fired = vmax gt (v(vdd)[0] / 2)
echo "hole_fires = $&fired"
.endc
.end
