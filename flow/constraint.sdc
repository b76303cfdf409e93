current_design fosca_decimator

set period 500
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# run rises at a rising edge of clk
set_input_delay {*}$outside -min 0 [get_ports run]
set_input_delay {*}$outside -max 100 [get_ports run]

# y changes within 30 ns after a falling edge of clk
set_input_delay {*}$outside -clock_fall -min 0 [get_ports y]
set_input_delay {*}$outside -clock_fall -max 30 [get_ports y]

set_output_delay {*}$outside -min 0 [all_outputs]
set_output_delay {*}$outside -max 100 [all_outputs]

# rst_n is asynchronous and its release passes a two-register synchroniser, so it keeps only a
# bound on its delay to the synchroniser and no hold or removal check
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
