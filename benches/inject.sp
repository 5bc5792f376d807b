Goatrim inject bench: cal_ladder + inj_switch, ideal 100 nA into ilad, in held at 0.35 V
* For codes 0 1 15 16 94 100 127 128 255 a transient: inj high from 200 to 1200 ns (hole), then low;
* the charge that the falling edge injects into in is read from an ideal charge amplifier on the
* virtual ground that holds in (qe_cN, q94_e, q0_e), with the plate's settling to 1 % of its step after
* the fall (settle_ns at code 94) and after the rise. (The tap steps of all 256 codes and the DNL are
* the ladder bench's.)
* Electrons are counted positive (in would step down). C_inj,nom = 2.1497 fF is the cap unit's
* typical-corner value (1.14u x 1.15u, measured by a small-signal analysis, cap_typ).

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
* --- Transients: charge and settling per code ---
setplot const
let srmax = 0
let sfmax = 0
foreach c 0 1 15 16 94 100 127 128 255
  alter vcode dc = $c
  tran 0.1n 2.2u 0 1n
  meas tran qr find v(qn) at=0.19u
  meas tran qa find v(qn) at=1.19u
  meas tran qb find v(qn) at=2.19u
  meas tran vlo0 find v(xinj.plate) at=0.19u
  meas tran vhi find v(xinj.plate) at=1.19u
  meas tran vfin find v(xinj.plate) at=2.19u
* v(qn) counts positive charge delivered into in by the virtual ground (1 V = 1 fC):
* the fall (plate down) draws it in = electrons injected; the rise pushes it out = holes.
  let qe = (qa - qb) * 1e-15 / 1.602177e-19
  let qh = (qa - qr) * 1e-15 / 1.602177e-19
* settling after the fall: last time the plate is outside 1 % of its step around its final value
  let stp = abs(vhi - vfin)
  let late = (time gt 1.2u) * (abs(v(xinj.plate) - vfin) gt 0.01 * stp)
  let tsetns = (vecmax(late * time) - 1.2u) * 1e9
* settling after the rise (the hole pulse; tap_hi is the high-impedance tap)
  let lateh = (time gt 0.2u) * (time lt 1.195u) * (abs(v(xinj.plate) - vhi) gt 0.01 * abs(vhi - vlo0))
  let tsethns = (vecmax(lateh * time) - 0.2u) * 1e9
  echo "qe_c$c = $&qe"
  echo "qh_c$c = $&qh"
  if $c > 15
    echo "settle_fall_ns_c$c = $&tsetns"
    echo "settle_rise_ns_c$c = $&tsethns"
    if tsetns > const.sfmax
      let const.sfmax = tsetns
    end
    if tsethns > const.srmax
      let const.srmax = tsethns
    end
  end
  if $c = 94
    let cinjff = qe * 1.602177e-19 / stp * 1e15
    echo "q94_e = $&qe"
    echo "settle_ns = $&tsetns"
    echo "cinj_actual_ff = $&cinjff"
  end
  if $c = 0
    echo "q0_e = $&qe"
    echo "qhole0_e = $&qh"
  end
  destroy
end
setplot const
echo "settle_fall_max_ns = $&sfmax"
echo "settle_rise_max_ns = $&srmax"
.endc
.end
