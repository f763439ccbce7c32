current_design wake_seq

set period 15.625
set io_fraction 0.3

create_clock -name clock -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

set inputs [get_ports {EN RST_N}]
set outputs [get_ports {BIAS_EN DRV_EN SW_EN READY}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max [expr {$period * $io_fraction}] -clock clock $inputs
set_input_delay -min 0 -clock clock $inputs

set_load 0.02 $outputs
set_output_delay -max [expr {$period * $io_fraction}] -clock clock $outputs
set_output_delay -min 0 -clock clock $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
