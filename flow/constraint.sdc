# Start-up logic: the 10 MHz bench clock, 5 % derate. rst_n, en, disc and strobe are asynchronous to
# it (reset release, en and disc go through the logic's own synchronisers; strobe reaches inj with no
# register). The outputs to the channel get 20 % of the period.
current_design goatrim_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_false_path -from [get_ports {rst_n en disc strobe}]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {trim[*] inj half cal_done hit}]
set_load 0.01 [all_outputs]
