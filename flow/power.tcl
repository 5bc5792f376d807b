# Power of the routed start-up logic after cal_done, typical Liberty, with its SPEF: inputs static,
# the bench's clock at its SDC period, the gate closed. The clock's activity would pass an AND cell,
# so the gate's arcs are disabled and its enable and output are set idle. set_case_analysis is not
# used: in this OpenROAD it crashed report_power.
# RESULTS=<the flow's results folder> openroad -no_init -exit flow/power.tcl
set results $::env(RESULTS)
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_power_activity -input -activity 0
set_disable_timing [get_cells clock_gate]
set_power_activity -pins [get_pins {clock_gate/A clock_gate/X}] -activity 0 -duty 0
report_power
report_power -instances [get_cells {clock_gate clkbuf_0_gclk stopped*}]
