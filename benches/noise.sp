Goatrim noise bench: ENC of csa + shaper with the detector load (200 fF, 10 pA)
* signoff supplies models, corner, temperature, {vdd} and the cell netlists.
* ENC = rms output noise at sh_out (.noise, 10 Hz to 1 GHz) / peak signal per electron,
* the signal from a 1000 e- charge drawn out of `in` in 1 ns, in the same deck.
* Prints enc_e, peak_ns (pulse start to the sh_out minimum), gain_mv_ke (peak drop per 1000 e-),
* and, for the datasheet, the block supply currents and baselines.

* supplies: one source a block, so each block's current (its bias pin currents included) is measured
Vcsa vdd_csa 0 {vdd}
Vsh vdd_sh 0 {vdd}
Vref vref 0 {vdd/4}

* bias pins as the csa and shaper schematics state them (ideal here; the bias block supplies them in the channel)
Iibp ib_p 0 0.25u
Iibc ib_c 0 0.1u
Iibn vdd_csa ib_n 0.25u
Iibr vdd_csa ib_r 0.05u
Iibs ib_s 0 0.1u

Xcsa vdd_csa 0 in pa_out ib_p ib_n ib_c ib_r csa
Xsh vdd_sh 0 pa_out sh_out vref ib_s shaper

* detector: 200 fF to ground and 10 pA drawn out of `in` (the AC 1 A on it is the .noise input only)
Cdet in 0 200f
Ileak in 0 dc 10p ac 1
* shot noise of the 10 pA (2qI) as the thermal noise of R = 2kT/(q*10 pA) = 5.17 Gohm at 300 K, AC-coupled
Rshot in nshot 5.17g
Cshot nshot 0 10n
* signal: 1000 e- = 160.2 nA for 1 ns, drawn out of `in`, from 2 us
Iq in 0 PULSE(0 160.2n 2u 10p 10p 1n 1)
* discriminator input: its PMOS pair gate (~25-30 um2, strong inversion), about 50 fF
Cdisc sh_out 0 50f

.control
op
let i_csa_ua = -i(vcsa)*1e6
let i_shaper_ua = -i(vsh)*1e6
let pa_base_v = v(pa_out)
let sh_base_v = v(sh_out)
let in_v = v(in)
print i_csa_ua i_shaper_ua pa_base_v sh_base_v in_v

noise v(sh_out) Ileak dec 20 10 1g
setplot noise2
let vn_rms = onoise_total
let vn_uv = vn_rms*1e6
print vn_uv

tran 0.2n 4u
meas tran base find v(sh_out) at=1.99u
meas tran vmin min v(sh_out) from=2u to=3.5u
meas tran tmin when v(sh_out)='vmin+1e-7' fall=1 from=2u to=3.5u
meas tran pbase find v(pa_out) at=1.99u
meas tran pmax max v(pa_out) from=2u to=3.5u
let gain_mv_ke = (base-vmin)*1000
let peak_ns = (tmin-2u)*1e9
let enc_e = noise2.vn_rms/((base-vmin)/1000)
let pa_mv_ke = (pmax-pbase)*1000
print gain_mv_ke peak_ns enc_e pa_mv_ke
.endc
.end
