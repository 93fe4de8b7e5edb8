source /opt/signoff/sdc.tcl

set period 62.5

# clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]
# the slicer clock stays below 3.5 MHz, but is held to the reference period
create_clock -name slicer_clk -period $period [get_ports slicer_clk]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# neighbouring registers
set inputs [get_ports {en ovr code_pin[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_load 0.005 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# a dfxtp_1 has 0.6 to 0.7 ns clock to Q at slow and 0.17 ns at fast, a setup of 0.26 ns at slow and a hold near zero
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.15 $inputs
set_output_delay {*}$outside -max 0.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# en clears both reset synchronisers directly and is released through them, so it keeps only a bound
set_max_delay -ignore_clock_latency $period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# asynchronous clocks
# every crossing is a two-flop synchroniser, or the count, which is read only after the closed flag has come through
set_max_delay -ignore_clock_latency $period -from [get_clocks clk_ref] -to [get_clocks slicer_clk]
set_max_delay -ignore_clock_latency $period -from [get_clocks slicer_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks slicer_clk]
set_false_path -hold -from [get_clocks slicer_clk] -to [get_clocks clk_ref]
