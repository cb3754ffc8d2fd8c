###############################################################################
# Created by write_sdc
###############################################################################
current_design correlator
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4629.6001 [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 138.8880 -clock [get_clocks {clk}] -reference_pin [get_pins {errors[1]$_DFFE_PP0N_/CLK}] -min -add_delay [get_ports {DATA}]
set_input_delay 4490.7119 -clock [get_clocks {clk}] -reference_pin [get_pins {errors[1]$_DFFE_PP0N_/CLK}] -max -add_delay [get_ports {DATA}]
set_false_path\
    -from [list [get_ports {LEN40}]\
           [get_ports {SIG[0]}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {STOP}]
set_load -pin_load 0.0100 [get_ports {WAKE}]
