current_design thermo_ctrl

# CLOCK
set period 10000.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max [expr {$period * $io_fraction}] $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max [expr {$period * $io_fraction}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
