* Goatrim thresh bench: disc + thr_dac + trim_dac; trip of sh_out below vref against the trim code
* vref is an ideal vdd/4. sh_out is swept in DC from the idle side (near vref) downwards, so each trip is the
* firing point (the release is a separate rising sweep). Trip points are in mV below vref.
* The global threshold code is benches/thr_code.inc (one value for every corner and sample).
* Prints: trip0_mv trip16_mv trip31_mv (half = 0), lsb_min_mv lsb_max_mv lsb_ratio lsb_avg_mv over trim 0..31,
* up_mv = trip31 - trip16, down_mv = trip16 - trip0, hyst_mv (trip16 - release16), half_step_mv, idd_ua (all three
* cells with their bias diodes, trim 16, idle), ith_na / itrim16_na (DAC output currents), and for CR-RC pulses of
* 100 ns peaking whose peak is 1/2, 1 and 2 average trim LSB beyond trip16: delay_ns, delay_1lsb_ns, delay_2lsb_ns
* (pulse start to disc rise; 1899.8 means no decision), release_2lsb_ns, and hole_fire (a +60 mV hole pulse: 0).
.param tau=100n t0=1u
vdd vdd 0 {vdd}
vref vref 0 {vdd/4}
* sh_out = DC level shd minus a CR-RC pulse of peak v(ampn) that starts at t0 (electrons pull sh_out down)
vsh shd 0 {vdd/4}
vamp ampn 0 0
bsh sh_out 0 v = v(shd) - v(ampn)*(time > {t0} ? ((time-{t0})/{tau})*exp(1-(time-{t0})/{tau}) : 0)
* bias currents that the bias block sinks from the cells' PMOS diodes (its ib_disc, ib_thr, ib_trim)
ibd ib_disc 0 100n
ibt ib_thr 0 50n
ibm ib_trim 0 50n
* the global threshold code on the thr pins
.include $ROOT/benches/thr_code.inc
* trim code and half, set in the control section
vtr4 trim4 0 0
vtr3 trim3 0 0
vtr2 trim2 0 0
vtr1 trim1 0 0
vtr0 trim0 0 0
vhalf half 0 0
* ammeters on the DAC outputs
vmth ith_dac ith 0
vmtr itrim_dac itrim 0
xdisc vdd 0 sh_out vref ith itrim disc ib_disc disc
xthr vdd 0 thr5 thr4 thr3 thr2 thr1 thr0 ib_thr ith_dac thr_dac
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_trim itrim_dac trim_dac
* a copy of disc that is forced high at the end of a transient, so that the crossing always exists
bguard dguard 0 v = (time > 2.9u ? v(vdd) : v(disc))
* a copy that is high before 0.2 us and low after 2.9 us: its last falling edge is the release (0.2 us: never fired)
bguardf dguardf 0 v = (time < 0.2u ? v(vdd) : (time > 2.9u ? 0 : v(disc)))
.control
* scalar state lives in 'set' variables (global); vectors of results live in the const plot
setplot const
let trips = vector(32)
let lsbs = vector(31)
op
let tmp = v(vref)
set vr = "$&tmp"
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = v(vdd)/2
set vh = "$&tmp"
let tmp = -i(vdd)*1e6
echo "idd_trim0_ua = $&tmp"
* headroom of the pair's tail source at rest (second review of the plan, case 2): vdd - V(tail)
let tmp = (v(vdd) - v(xdisc.tail))*1000
echo "tail_vsd_mv = $&tmp"
let tmp = i(vmth)*1e9
echo "ith_na = $&tmp"
setplot const
* coarse sweep at trim 0: from vref down by 150 mV in 0.2 mV steps
let vlo = $vr - 0.15
dc vsh $vr $&vlo -0.0002
meas dc tc when v(disc)=$vh cross=1
set prev = "$&tc"
setplot const
let prevd = $vr - $prev
set prev = "$&prevd"
let code = 0
while code < 32
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let x4 = b4*$vddv
  let x3 = b3*$vddv
  let x2 = b2*$vddv
  let x1 = b1*$vddv
  let x0 = b0*$vddv
  alter vtr4 dc = $&x4
  alter vtr3 dc = $&x3
  alter vtr2 dc = $&x2
  alter vtr1 dc = $&x1
  alter vtr0 dc = $&x0
* fine sweep, 10 uV steps, from 2.5 mV on the idle side of the last trip (outside the hysteresis) to 2.5 mV past it
  let vst = $vr - ($prev - 0.0025)
  let vsp = $vr - ($prev + 0.0025)
  dc vsh $&vst $&vsp -0.00001
  meas dc tf when v(disc)=$vh cross=1
  set tfs = "$&tf"
  setplot const
  let trips[code] = ($vr - $tfs)*1000
  let prevd = $vr - $tfs
  set prev = "$&prevd"
  let code = code + 1
end
let k = 0
while k < 31
  let lsbs[k] = trips[k+1] - trips[k]
  let k = k + 1
end
let t0m = trips[0]
let t16m = trips[16]
let t31m = trips[31]
let lmin = vecmin(lsbs)
let lmax = vecmax(lsbs)
let lrat = lmax/lmin
let lavg = (t31m - t0m)/31
let upm = t31m - t16m
let dnm = t16m - t0m
echo "trip0_mv = $&t0m"
echo "trip16_mv = $&t16m"
echo "trip31_mv = $&t31m"
echo "lsb_min_mv = $&lmin"
echo "lsb_max_mv = $&lmax"
echo "lsb_ratio = $&lrat"
echo "lsb_avg_mv = $&lavg"
echo "up_mv = $&upm"
echo "down_mv = $&dnm"
set t16 = "$&t16m"
set lavgs = "$&lavg"
print trips
* trim 16, half = 0: supply current at idle, the trim current, the release point (hysteresis)
alter vtr4 dc = $vddv
alter vtr3 dc = 0
alter vtr2 dc = 0
alter vtr1 dc = 0
alter vtr0 dc = 0
alter vsh dc = $vr
op
let tmp = -i(vdd)*1e6
echo "idd_ua = $&tmp"
let tmp = i(vmtr)*1e9
echo "itrim16_na = $&tmp"
let tmp = i(vmth)*1e9
echo "ith16_na = $&tmp"
setplot const
let vst = $vr - ($t16/1000 + 0.008)
let vsp = $vr - ($t16/1000 - 0.008)
dc vsh $&vst $&vsp 0.00001
meas dc trel when v(disc)=$vh cross=1
let hys = $t16 - ($vr - trel)*1000
echo "hyst_mv = $&hys"
* trim 16 with half = 1
alter vhalf dc = $vddv
setplot const
let vst = $vr - ($t16/1000 - 0.003)
let vsp = $vr - ($t16/1000 + 0.006)
dc vsh $&vst $&vsp -0.00001
meas dc th when v(disc)=$vh cross=1
let hstep = ($vr - th)*1000 - $t16
echo "half_step_mv = $&hstep"
alter vhalf dc = 0
* pulses at trim 16: CR-RC, 100 ns peaking, peak 1/2, 1 and 2 average trim LSB beyond the DC trip.
* dguard follows disc and is forced high after 2.9 us: a delay near 1900 ns means no decision.
alter vsh dc = $vr
setplot const
let amp = ($t16 + 0.5*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 3u
meas tran tdis when v(dguard)=$vh rise=1
let dly = (tdis - 1u)*1e9
echo "delay_ns = $&dly"
setplot const
let amp = ($t16 + 1*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 3u
meas tran tdis when v(dguard)=$vh rise=1
let dly = (tdis - 1u)*1e9
echo "delay_1lsb_ns = $&dly"
setplot const
let amp = ($t16 + 2*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 3u
meas tran tdis when v(dguard)=$vh rise=1
meas tran trel2 when v(dguardf)=$vh fall=last
let dly = (tdis - 1u)*1e9
echo "delay_2lsb_ns = $&dly"
let rel = (trel2 - 1u)*1e9
echo "release_2lsb_ns = $&rel"
* a hole pulse (sh_out up by 60 mV) must not fire
alter vamp dc = -0.06
tran 1n 3u
meas tran dmax max v(disc) from=0.5u to=2.8u
let hf = dmax gt $vh
echo "hole_fire = $&hf"
.endc
.end
