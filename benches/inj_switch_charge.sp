Goatrim inj_switch bench: the block alone on ideal taps, in held at 0.35 V; charge of the falling inj edge
* q_feed_e: charge into in at a zero tap step (switch and wiring feed-through), electrons, magnitude
* q_step_e: charge at an 80 mV tap step, electrons counted positive; q_step_ratio: over C_inj,nom x 80 mV
* C_inj,nom = 2.150 fF: the 1.14 x 1.15 um unit at the typical corner (1.5 fF/um2 x 1.311 um2 + 40 aF/um x 4.58 um)

Vdd vdd 0 {vdd}
* taps: both at 0.2 V (mid ladder), then tap_hi 80 mV above
Vhi tap_hi 0 dc 0.2
Vlo tap_lo 0 dc 0.2
* inj: high from 200 to 1200 ns (10 clock periods, as the search), then low; 2 ns edges
Vsinj sinj 0 PWL(0 0 200n 0 202n 1 1200n 1 1202n 0)
Binj inj 0 V = v(vdd)*v(sinj)
xinj vdd 0 inj tap_hi tap_lo in inj_switch
* virtual ground on in; an ideal charge amplifier integrates its current: v(qn) = 1 V per fC into in
Vhold in 0 dc 0.35
Fq 0 qn Vhold 1000
Cq qn 0 1p
Rq qn 0 1e12

.control
save v(qn) v(inj)
tran 0.1n 2.2u 0 0.1n
meas tran qa find v(qn) at=1.19u
meas tran qb find v(qn) at=2.19u
* positive charge drawn into in by the virtual ground = electrons injected
let qfeed = abs(qa - qb) * 1e-15 / 1.602177e-19
echo "q_feed_e = $&qfeed"
alter vhi dc = 0.28
tran 0.1n 2.2u 0 0.1n
meas tran qc find v(qn) at=1.19u
meas tran qd find v(qn) at=2.19u
let qstep = (qc - qd) * 1e-15 / 1.602177e-19
let ratio = (qc - qd) * 1e-15 / (2.150e-15 * 0.08)
echo "q_step_e = $&qstep"
echo "q_step_ratio = $&ratio"
.endc
.end
