* goatrim_afe: the Goatrim channel's analog front end, its leaves joined.
.subckt goatrim_afe vdd vss iref in thr5 thr4 thr3 thr2 thr1 thr0
+ cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 trim4 trim3 trim2 trim1 trim0 half inj disc

* bias: every current from iref; vref = vdd/4
xbias vdd vss iref vref ib_csa_p ib_csa_c ib_shaper ib_disc ib_thr ib_trim ib_csa_n ib_csa_r ilad
+ ib_fol bias

* preamplifier: feedback node `in` and input gate joined here (the loop bench breaks them)
xcsa vdd vss in in pa_out pa_f vpz ib_csa_p ib_csa_n ib_csa_c ib_csa_r ib_fol csa
* shaper: OTA output and feedback network joined here (the loop bench breaks them)
xshaper vdd vss pa_f sh_out sh_out vref vpz ib_shaper shaper
xdisc vdd vss sh_out vref ith itrim disc ib_disc disc
xthr vdd vss thr5 thr4 thr3 thr2 thr1 thr0 ib_thr ith thr_dac
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 half ib_trim itrim trim_dac

* injector
xladder vdd vss ilad cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 tap_hi tap_lo cal_ladder
xinj vdd vss inj tap_hi tap_lo in inj_switch

* wire loads (estimate, until the blocks are drawn)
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
.ends goatrim_afe
