Goatrim loop bench: preamplifier and shaper loop gains in place, Middlebrook double injection

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
.include $ROOT/benches/thr_code.inc
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vhalf half 0 0
Vinj inj 0 0
Vc7 cal7 0 0
Vc6 cal6 0 {vdd}
Vc5 cal5 0 0
Vc4 cal4 0 {vdd}
Vc3 cal3 0 {vdd}
Vc2 cal2 0 {vdd}
Vc1 cal1 0 {vdd}
Vc0 cal0 0 0

* goatrim_afe's body, with the two breaks
xbias vdd vss iref vref ib_csa_p ib_csa_c ib_shaper ib_disc ib_thr ib_trim ib_csa_n ib_csa_r ilad
+ ib_fol bias
xcsa vdd vss in g pa_out pa_f vpz ib_csa_p ib_csa_n ib_csa_c ib_csa_r ib_fol csa
xshaper vdd vss pa_f sh_out shfb vref vpz ib_shaper shaper
xdisc vdd vss sh_out vref ith itrim disc ib_disc disc
xthr vdd vss thr5 thr4 thr3 thr2 thr1 thr0 ib_thr ith thr_dac
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 half ib_trim itrim trim_dac
xladder vdd vss ilad cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 tap_hi tap_lo cal_ladder
xinj vdd vss inj tap_hi tap_lo in inj_switch
Cw_in in vss 10f
Cw_pa pa_out vss 3f
Cw_paf pa_f vss 5f
Cw_sh sh_out vss 10f
Cw_vref vref vss 10f
Cw_ith ith vss 5f
Cw_itrim itrim vss 5f
Cw_bdisc ib_disc vss 5f
Cw_bthr ib_thr vss 5f
Cw_btrim ib_trim vss 5f
Cw_bsh ib_shaper vss 5f
Cw_bp ib_csa_p vss 5f
Cw_bn ib_csa_n vss 5f
Cw_bc ib_csa_c vss 5f
Cw_br ib_csa_r vss 5f
Cw_bf ib_fol vss 5f
Cw_lad ilad vss 5f

* breaks, driving side x to input side y: preamplifier in to g, shaper sh_out to shfb
* Tv = -v(x)/v(y); Ti = i(Vb)/(1 - i(Vb)); T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook, 1975)
Vbc g in DC 0 AC 0
Ibc 0 g DC 0 AC 0
Vbs shfb sh_out DC 0 AC 0
Ibs 0 shfb DC 0 AC 0

.control
op
* one injection at a time (the preamplifier's signal reaches the shaper)
alter @vbc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(in)/v(g)
alter @vbc[acmag] = 0
alter @ibc[acmag] = 1
ac dec 40 1k 10g
let ti = i(vbc)/(1 - i(vbc))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_c when tdb=0 fall=1
meas ac ph_c find tph at=ugf_c
meas ac t0_c_db find tdb at=1e4
alter @ibc[acmag] = 0
alter @vbs[acmag] = 1
ac dec 40 1k 10g
let tv = -v(sh_out)/v(shfb)
alter @vbs[acmag] = 0
alter @ibs[acmag] = 1
ac dec 40 1k 10g
let ti = i(vbs)/(1 - i(vbs))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_s when tdb=0 fall=1
meas ac ph_s find tph at=ugf_s
meas ac t0_s_db find tdb at=1e4
* phase margin with the phase wrapped to (-180, 180]
let pm_deg = 180 + ac2.ph_c - 360*floor((ac2.ph_c + 180)/360)
let ugf_mhz = ac2.ugf_c/1e6
let shaper_pm_deg = 180 + ph_s - 360*floor((ph_s + 180)/360)
let shaper_ugf_mhz = ugf_s/1e6
print pm_deg ugf_mhz ac2.t0_c_db shaper_pm_deg shaper_ugf_mhz t0_s_db
.endc
.end
