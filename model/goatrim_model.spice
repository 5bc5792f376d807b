* goatrim_model: the Verilog-A front end joined, with the pins of goatrim_afe that the logic and the
* injector's taps reach; the .model cards goatrim_*_p come from benches/model_fit.py.
.subckt goatrim_model vdd in tap_hi tap_lo trim4 trim3 trim2 trim1 trim0 half inj disc
Nfe in sh_out goatrim_fe_p
Ntrim trim4 trim3 trim2 trim1 trim0 half ofs vdd goatrim_trim_p
Ndisc sh_out ofs disc vdd goatrim_disc_p
Ninj inj tap_hi tap_lo in vdd goatrim_inj_p
.ends goatrim_model
