Goatrim walk bench: disc edge for 1600 e- and 16000 e- detector pulses, recovery after 16000 e-

.param q_small=1600 q_big=16000
.param ip_s={q_small*1.602177e-19/2n} ip_b={q_big*1.602177e-19/2n}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 1u
Cdet in 0 200f
Ileak in 0 10p
* detector: 1600 e- at 0.2 us, 16000 e- at 2.2 us, 1600 e- at 4.2 us (4 ns triangles); the run starts
* at the operating point, at rest, and the first pulse's tail 2 us later is about 0.3 e-
Idet in 0 PWL(0 0 0.2u 0 0.202u {ip_s} 0.204u 0 2.2u 0 2.202u {ip_b} 2.204u 0 4.2u 0 4.202u {ip_s} 4.204u 0)

.include $ROOT/benches/thr_code.inc
Vt4 trim4 0 {vdd}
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
* (disc_out, not disc: signoff takes a deck line that names a drawn cell as an instance of it)

.control
save v(disc_out) v(xafe.sh_out) v(vdd)
tran 1n 5.7u
let vhalf = v(vdd)[0] / 2
meas tran sh_base find v(xafe.sh_out) at=0.19u
meas tran sh_min1 min v(xafe.sh_out) from=0.2u to=1.2u
* disc's rising edges for the 1600 e- and the 16000 e- pulse
meas tran t_small when v(disc_out)=vhalf rise=1 from=0.2u to=1.2u
meas tran t_big when v(disc_out)=vhalf rise=1 from=2.2u to=3.2u
let walk_ns = ((t_small - 0.2u) - (t_big - 2.2u)) * 1e9
* recovery: sh_out 2 us after 16000 e-, in electrons at this corner's gain (from the first 1600 e- pulse)
meas tran sh_rec find v(xafe.sh_out) at=4.2u
let gain_uv_e = (sh_base - sh_min1) / 1600 * 1e6
let recovery_e = abs(sh_rec - sh_base) / (gain_uv_e * 1e-6)
let rec_signed_e = (sh_rec - sh_base) / (gain_uv_e * 1e-6)
* the late 1600 e- pulse fires: disc low just before it, high within 1.3 us after it
meas tran d_before find v(disc_out) at=4.19u
meas tran d_late max v(disc_out) from=4.2u to=5.5u
let late_fires = (d_before lt vhalf) * (d_late gt vhalf)
print walk_ns recovery_e rec_signed_e late_fires gain_uv_e
.endc
.end
