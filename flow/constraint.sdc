current_design furca_logic

set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# dec comes from the core's retiming latch, which is transparent while clk is low, so it
# is timed from the falling edge.
set_input_delay [expr {0.2 * $period}] -clock clk -clock_fall [get_ports dec]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# Only the release of enable is synchronised. Every register waits for the synchroniser's
# second stage, so the asynchronous clear is not timed.
set_false_path -from [get_ports enable]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
