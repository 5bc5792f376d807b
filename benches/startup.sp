Goatrim start-up bench: goatrim_afe from a supply ramp, bias and front end settling, no logic

* supply and iref ramp together from 0 in 2 us; no operating point is solved
Vdd vdd 0 PWL(0 0 2u {vdd})
Vss vss 0 0
Iref 0 iref PWL(0 0 2u 1u)
Cdet in 0 200f
Ileak in 0 PWL(0 0 2u 10p)

* pins at rest: the global code, trim 16, calibration code 0
.include $ROOT/benches/thr_code.inc
Vt4 trim4 0 PWL(0 0 2u {vdd})
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vhalf half 0 0
Vinj inj 0 0
Vc7 cal7 0 0
Vc6 cal6 0 0
Vc5 cal5 0 0
Vc4 cal4 0 0
Vc3 cal3 0 0
Vc2 cal2 0 0
Vc1 cal1 0 0
Vc0 cal0 0 0

.include $ROOT/spice/goatrim_afe.spice
Xafe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ trim4 trim3 trim2 trim1 trim0 half inj disc_out goatrim_afe

.control
save v(xafe.sh_out) v(xafe.pa_out) v(xafe.vref) v(xafe.xbias.su) v(xafe.xbias.nb1)
tran 5n 80u 0 20n
* rest: sh_out's mean over the last 10 us; settled: the last time sh_out is more than 1 mV from it
meas tran sh_rest avg v(xafe.sh_out) from=70u to=80u
let dev = abs(v(xafe.sh_out) - sh_rest)
let late = (dev gt 1m) * time
let sh_settle_us = vecmax(late) * 1e6
* quiet after the channel's reset release (64 us): sh_out's peak to peak and the start-up node
meas tran sh_max max v(xafe.sh_out) from=64u to=80u
meas tran sh_min min v(xafe.sh_out) from=64u to=80u
meas tran su_max max v(xafe.xbias.su) from=64u to=80u
meas tran nb1_rest avg v(xafe.xbias.nb1) from=70u to=80u
* the preamplifier has not latched: pa_out rests above vref
meas tran pa_rest avg v(xafe.pa_out) from=70u to=80u
meas tran vref_rest avg v(xafe.vref) from=70u to=80u
let sh_pp_mv = (sh_max - sh_min) * 1000
let su_mv = su_max * 1000
let nb1_mv = nb1_rest * 1000
let pa_over_vref_mv = (pa_rest - vref_rest) * 1000
print sh_settle_us sh_pp_mv su_mv nb1_mv pa_over_vref_mv
.endc
.end
