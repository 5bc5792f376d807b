Goatrim loop bench: csa loop gain closed by Cf and reset with the 200 fF detector (Middlebrook double injection)
* signoff supplies models, corner, temperature, {vdd} and the cell netlists.
* The loop is broken at the csa's 0 V probe VLB (between the feedback node `in` and M1's gate g1):
*   run 1, voltage injection in VLB:     Tv = -v(in)/v(g1)
*   run 2, current injection into `in`:  Ti = -i_y/i_x, with i_x = -i(VLB) (into M1's side), i_y = i_x - 1
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)        (Middlebrook 1975; exact for any loading at the break)
* Circuit a: csa with the detector only (no shaper load: the highest crossover, the binding case) -> pm_deg, ugf_mhz
* Circuit b: csa driving the shaper and the discriminator's ~50 fF, as in the channel -> pm_loaded_deg

* circuit a
Va vdd_a 0 {vdd}
Iapa ib_pa 0 0.25u
Iaca ib_ca 0 0.1u
Iana vdd_a ib_na 0.25u
Iara vdd_a ib_ra 0.05u
Xa vdd_a 0 ina pa_a ib_pa ib_na ib_ca ib_ra csa
Cdeta ina 0 200f
Ilka ina 0 dc 10p
Iinja 0 ina dc 0 ac 0

* circuit b
Vb vdd_b 0 {vdd}
Vrefb vrefb 0 {vdd/4}
Ibpb ib_pb 0 0.25u
Ibcb ib_cb 0 0.1u
Ibnb vdd_b ib_nb 0.25u
Ibrb vdd_b ib_rb 0.05u
Ibsb ib_sb 0 0.1u
Xb vdd_b 0 inb pa_b ib_pb ib_nb ib_cb ib_rb csa
Xshb vdd_b 0 pa_b sh_b vrefb ib_sb shaper
Cdiscb sh_b 0 50f
Cdetb inb 0 200f
Ilkb inb 0 dc 10p
Iinjb 0 inb dc 0 ac 0

.control
* run 1: voltage injection
alter @v.xa.vlb[acmag]=1
alter @v.xb.vlb[acmag]=1
ac dec 40 1k 10g
let vxa = v(xa.g1)
let vya = v(ina)
let vxb = v(xb.g1)
let vyb = v(inb)
* run 2: current injection
alter @v.xa.vlb[acmag]=0
alter @v.xb.vlb[acmag]=0
alter @iinja[acmag]=1
alter @iinjb[acmag]=1
ac dec 40 1k 10g
let ia = i(v.xa.vlb)
let ib = i(v.xb.vlb)
let tva = -ac1.vya/ac1.vxa
let tia = -(ia+1)/ia
let ta = (tva*tia-1)/(tva+tia+2)
let tvb = -ac1.vyb/ac1.vxb
let tib = -(ib+1)/ib
let tb = (tvb*tib-1)/(tvb+tib+2)
let tadb = db(ta)
let taph = cph(ta)*180/pi
let tbdb = db(tb)
let tbph = cph(tb)*180/pi
meas ac ugfa when tadb=0 fall=1
meas ac pha find taph at=ugfa
meas ac t0a_db find tadb at=1e3
meas ac ugfb when tbdb=0 fall=1
meas ac phb find tbph at=ugfb
let pm_deg = 180 + pha
let ugf_mhz = ugfa/1e6
let pm_loaded_deg = 180 + phb
let ugf_loaded_mhz = ugfb/1e6
print pm_deg ugf_mhz pm_loaded_deg ugf_loaded_mhz
.endc
.end
