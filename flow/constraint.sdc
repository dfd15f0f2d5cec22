current_design dorq_q_cal

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# osc and the release of rst_n have no relation to clk, and the loop takes either a cycle late
# without harm, so each keeps only a one-period bound into its registers and no hold or removal check
set_max_delay -ignore_clock_latency $period -from [get_ports {rst_n osc}]
set_false_path -hold -from [get_ports {rst_n osc}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
