* Goatrim thresh bench: disc + thr_dac + trim_dac; DC trips against the trim code, pulse trips and k
* DC trip: sh_out below vref (mV) where disc rises on a slow ramp; a DC sweep through the flip converged only by the
* transient fallback (Goatrim: design review, F7). Pulse: CR-RC, tau = 100 ns x this corner's rhigh x cmim over tt's.
* k = DC trip / pulse trip (design review G4). Delays: pulse peak 1/2, 1, 2 LSB beyond the trim-16 pulse trip.
.param t0=0.2u tramp=20u
vdd vdd 0 {vdd}
vref vref 0 {vdd/4}
* sh_out = shd - pre - ramp - pulse: pre in 2 us from 0.5 us, then the slow ramp from 3 us; the pulse at t0.
* Every run starts at rest (sh_out = vref), outside the hysteresis band, where the disc has one state.
vsh shd 0 {vdd/4}
vpre pre 0 0
vrmp rmp 0 0
vamp ampn 0 0
vtau tau 0 100n
bsh sh_out 0 v = v(shd) - v(pre)*min(max((time-0.5u)/2u, 0), 1) - v(rmp)*(time > 3u ? min((time-3u)/{tramp}, 1) : 0)
+ - v(ampn)*(time > {t0} ? ((time-{t0})/v(tau))*exp(1-(time-{t0})/v(tau)) : 0)
* bias currents that the bias block sinks from the cells' PMOS diodes
ibd ib_disc 0 100n
* the bias line's own capacitance in the channel (estimate)
cbd ib_disc 0 20f
ibt ib_thr 0 50n
ibm ib_trim 0 50n
.include $ROOT/benches/thr_code.inc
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
* rhigh x cmim probe: one load unit at 0.1 V, one 10/10 cmim at 1 MHz
vrt rt 0 0.1 ac 0
xrt rt 0 0 rhigh w=0.5e-6 l=16e-6 m=1 b=0
vct ct 0 0 ac 1
xct ct 0 cap_cmim w=10e-6 l=10e-6 m=1
* copies of disc, forced high after the window end tg (a crossing always exists), or high before 0.2 us and
* low after tg (its last falling edge is the release)
vtg tg 0 23.9u
bguard dguard 0 v = (time > v(tg) ? v(vdd) : v(disc))
bguardf dguardf 0 v = (time < 0.2u ? v(vdd) : (time > v(tg) ? 0 : v(disc)))
.control
setplot const
let trips = vector(32)
let lsbs = vector(31)
let ptr = vector(3)
* rhigh x cmim, relative to tt (rhigh unit 52.13 kohm x cmim 10/10 151.6 fF at tt, this probe)
ac lin 1 1meg 1meg
let tmp = abs(imag(i(vct)))/(2*3.14159265*1e6)
set cct = "$&tmp"
op
let tmp = -0.1/i(vrt)
set rrt = "$&tmp"
let tmp = 100*($rrt*$cct)/(52.13e3*151.6e-15)
set taun = "$&tmp"
echo "tau_ns = $taun"
let tmp = $taun*1e-9
alter vtau dc = $&tmp
let tmp = v(vref)
set vr = "$&tmp"
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = v(vdd)/2
set vh = "$&tmp"
* headroom of the pair's tail source at rest (second review of the plan, case 2): vdd - V(tail)
let tmp = (v(vdd) - v(xdisc.tail))*1000
echo "tail_vsd_mv = $&tmp"
let tmp = i(vmth)*1e9
echo "ith_na = $&tmp"
* coarse trip at trim 0: 100 mV ramp
setplot const
alter vrmp dc = 0.1
* steps of at most 5 ns where the disc flips fast (ff_hot stopped with 'timestep too small' at 20 ns)
* each trip's transient stops at the first point past the flip (the points up to it are the whole
* run's; 'stop when' pauses it, and the next analysis starts anew)
stop when v(dguard) > $vh
tran 20n 24u 0 5n
meas tran tc when v(dguard)=$vh rise=1
let tmp = 0.1*(tc-3u)/20u
set prev = "$&tmp"
setplot const
* fine trips, codes 0 to 31: 8 mV ramp from 4 mV on the idle side of the last trip
alter vrmp dc = 0.008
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
  let vst = $prev - 0.004
  alter vpre dc = $&vst
  tran 20n 24u
  meas tran tf when v(dguard)=$vh rise=1
  let tmp = ($prev - 0.004) + 0.008*(tf-3u)/20u
  set prev = "$&tmp"
  setplot const
  let trips[code] = $prev*1000
  let code = code + 1
end
delete all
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
* trim 16, half = 0, idle: supply current, DAC currents
alter vtr4 dc = $vddv
alter vtr3 dc = 0
alter vtr2 dc = 0
alter vtr1 dc = 0
alter vtr0 dc = 0
alter vpre dc = 0
alter vrmp dc = 0
op
let tmp = -i(vdd)*1e6
echo "idd_ua = $&tmp"
let tmp = i(vmtr)*1e9
echo "itrim16_na = $&tmp"
let tmp = i(vmth)*1e9
echo "ith16_na = $&tmp"
* release at trim 16: rising ramp of 16 mV from 4 mV beyond the trip (hysteresis)
setplot const
let vst = $t16/1000 + 0.004
alter vpre dc = $&vst
alter vrmp dc = -0.016
tran 20n 24u 0 5n
meas tran trl when v(dguardf)=$vh fall=last
let tmp = $t16 - ($t16 + 4 - 16*(trl-3u)/20u)
echo "hyst_mv = $&tmp"
* trim 16 with half = 1
setplot const
alter vhalf dc = $vddv
let vst = $t16/1000 - 0.004
alter vpre dc = $&vst
alter vrmp dc = 0.008
stop when v(dguard) > $vh
tran 20n 24u
meas tran th when v(dguard)=$vh rise=1
delete all
let tmp = ($t16 - 4 + 8*(th-3u)/20u) - $t16
echo "half_step_mv = $&tmp"
alter vhalf dc = 0
alter vrmp dc = 0
alter vpre dc = 0
alter vtg dc = 2.1u
* pulse trips at trim 8, 16, 24: bisection on the pulse peak between the DC trip and 1.6 x it, 10 steps;
* each pulse 0.2 us after the operating point (the disc at rest: one state), so that the run is short
set kc = 0
foreach code 8 16 24
  let b4 = floor($code/16) - 2*floor($code/32)
  let b3 = floor($code/8) - 2*floor($code/16)
  let x4 = b4*$vddv
  let x3 = b3*$vddv
  alter vtr4 dc = $&x4
  alter vtr3 dc = $&x3
  alter vtr2 dc = 0
  alter vtr1 dc = 0
  alter vtr0 dc = 0
  let tmp = trips[$code]/1000
  set lo = "$&tmp"
  let tmp = 1.6*trips[$code]/1000
  set hi = "$&tmp"
  set n = 0
  stop when v(disc) > $vh
  while $n < 10
    let mid = ($lo + $hi)/2
    set am = "$&mid"
    alter vamp dc = $am
    tran 1n 1.2u
    let vmax = vecmax(v(disc))
    if vmax > $vh
      set hi = "$am"
    else
      set lo = "$am"
    end
    let tmp = $n + 1
    set n = "$&tmp"
  end
  setplot const
  let ptr[$kc] = 1000*($lo + $hi)/2
  let tmp = $kc + 1
  set kc = "$&tmp"
end
delete all
let tmp = ptr[0]
echo "ptrip8_mv = $&tmp"
let tmp = ptr[1]
echo "ptrip16_mv = $&tmp"
set pt16 = "$&tmp"
let tmp = ptr[2]
echo "ptrip24_mv = $&tmp"
let tmp = trips[8]/ptr[0]
echo "k_lo = $&tmp"
let tmp = trips[16]/ptr[1]
echo "k_mid = $&tmp"
let tmp = trips[24]/ptr[2]
echo "k_hi = $&tmp"
* pulses at trim 16: peak 1/2, 1 and 2 average trim LSB beyond the pulse trip
alter vtr4 dc = $vddv
alter vtr3 dc = 0
setplot const
let amp = ($pt16 + 0.5*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 2.2u
meas tran tdis when v(dguard)=$vh rise=1
let dly = (tdis - 0.2u)*1e9
echo "delay_ns = $&dly"
setplot const
let amp = ($pt16 + 1*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 2.2u
meas tran tdis when v(dguard)=$vh rise=1
let dly = (tdis - 0.2u)*1e9
echo "delay_1lsb_ns = $&dly"
setplot const
let amp = ($pt16 + 2*$lavgs)/1000
alter vamp dc = $&amp
tran 1n 2.2u
meas tran tdis when v(dguard)=$vh rise=1
meas tran trel2 when v(dguardf)=$vh fall=last
let dly = (tdis - 0.2u)*1e9
echo "delay_2lsb_ns = $&dly"
let rel = (trel2 - 0.2u)*1e9
echo "release_2lsb_ns = $&rel"
* a hole pulse (sh_out up by 60 mV) must not fire
alter vamp dc = -0.06
tran 1n 2.2u
meas tran dmax max v(disc) from=0.1u to=2.0u
let hf = dmax gt $vh
echo "hole_fire = $&hf"
.endc
.end
