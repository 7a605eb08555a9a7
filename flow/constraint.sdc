# pa_sequencer, 32 MHz from the vdd_logic domain

current_design pa_sequencer

set clock_period 31.25
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Ports get a quarter of the period on either side, for the chip's logic and
# wiring beyond the macro edge. The same value serves as min and max delay,
# because enable and bias_ready enter synchronizers and rst_n is an
# asynchronous reset, so no tighter budget is known for them.
set port_delay [expr {0.25 * $clock_period}]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
