Goatrim ladder bench: cal_ladder + inj_switch, ideal 100 nA into ilad, in held at 0.35 V
* Figures: the tap step V(tap_hi) - V(tap_lo) at all 256 codes (one DC point each): lsb_mv from codes
* 0 and 255, dnl_max and inl_max in LSB, the steps at some codes, the ladder's top and the static
* supply current. (The injected charge and the plate's settling are the inject bench's.)

Vdd vdd 0 {vdd}
* I_lad from the bias block, ideal here: 100 nA into the ladder's top.
Ilad 0 ilad 100n

* The code: one DC source (0..255), decoded into full-swing bits that follow {vdd}.
Vcode code 0 dc 0
B7 cal7 0 V = v(vdd)*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
B6 cal6 0 V = v(vdd)*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
B5 cal5 0 V = v(vdd)*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
B4 cal4 0 V = v(vdd)*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
B3 cal3 0 V = v(vdd)*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
B2 cal2 0 V = v(vdd)*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
B1 cal1 0 V = v(vdd)*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
B0 cal0 0 V = v(vdd)*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))

* inj: low, high from 200 ns to 1200 ns (10 clock periods, as the search), low again; 2 ns edges.
Vsinj sinj 0 PWL(0 0 200n 0 202n 1 1200n 1 1202n 0)
Binj inj 0 V = v(vdd)*v(sinj)

xlad vdd 0 ilad cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 tap_hi tap_lo cal_ladder
xinj vdd 0 inj tap_hi tap_lo in inj_switch

* Virtual ground: in held at 0.35 V; its current is integrated by an ideal charge amplifier:
* v(qn) = 1000 x (charge delivered into in) / 1 pF, i.e. 1 V per fC, 0.16 mV per electron.
Vhold in 0 dc 0.35
Fq 0 qn Vhold 1000
Cq qn 0 1p
Rq qn 0 1e12

.control
save v(tap_hi) v(tap_lo) v(xinj.plate) v(qn) i(vdd) v(ilad)
* --- DC: all 256 codes in one sweep of the code, reltol 1e-5; itl2 = 20 sends a step that Newton
* does not follow in 20 iterations to gmin stepping at once, and the operating point goes by source
* stepping. At ss_cold it agrees with the same sweep at reltol 1e-6 to 2.2 uV (0.002 LSB), where a
* ramp of I_lad from 0 to 100 nA at each code ended up to 0.22 mV off (by hand, commit 1982ad9).
option reltol=1e-5 itl2=20 srcsteps=10
setplot const
let dv = vector(256)
let vtop = 0
let idd = 0
dc vcode 0 255 1
let const.dv = v(tap_hi) - v(tap_lo)
let const.vtop = v(ilad)[255]
let const.idd = -i(vdd)[255]
option reltol=1e-4
setplot const
let lsb = (dv[255] - dv[0]) / 255
let st = dv[1,255] - dv[0,254]
let dnl = st / lsb - 1
let dnlmax = vecmax(abs(dnl))
let idx = vector(256)
let inl = (dv - dv[0]) / lsb - idx
let inlmax = vecmax(abs(inl))
let lsbmv = lsb * 1e3
let dv0mv = dv[0] * 1e3
let vtopmv = vtop * 1e3
let iddna = idd * 1e9
let dv1mv = dv[1] * 1e3
let dv15mv = dv[15] * 1e3
let dv16mv = dv[16] * 1e3
let dv94mv = dv[94] * 1e3
let dv100mv = dv[100] * 1e3
let dv255mv = dv[255] * 1e3
let qnom94 = 2.1497e-15 * dv[94] / 1.602177e-19
echo "lsb_mv = $&lsbmv"
echo "dnl_max = $&dnlmax"
echo "inl_max = $&inlmax"
echo "tap0_mv = $&dv0mv"
echo "tap1_mv = $&dv1mv"
echo "tap15_mv = $&dv15mv"
echo "tap16_mv = $&dv16mv"
echo "tap94_mv = $&dv94mv"
echo "tap100_mv = $&dv100mv"
echo "tap255_mv = $&dv255mv"
echo "qnom94_e = $&qnom94"
echo "vtop_mv = $&vtopmv"
echo "idd_static_na = $&iddna"

.endc
.end
