# Sequencer constraints: 1 MHz CLK, a fifth of the period outside on every port
current_design gielift_seq

set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# 5% on-chip variation, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
