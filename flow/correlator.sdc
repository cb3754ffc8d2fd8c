current_design correlator

# bit clock
# the oscillator may run up to 8 % fast, so the clock is timed at 5 us / 1.08
set clk_period 4629.6
create_clock -name clk -period $clk_period [get_ports CLK]

# drivers and loads
# the comparator and the oscillator drive DATA, START and CLK through inverters
# of about the kit's smallest size. STOP drives one gate in the oscillator and
# WAKE leaves the macro, and 10 fF covers either with its wire
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# comparator data
# the sample drifts at most 0.22 bit from mid-bit and a pulse edge moves at
# most 0.25 bit (the architecture's timing budget), so DATA changes at least
# 0.03 bit away from a CLK edge
set_input_delay {*}$outside -min [expr {0.03 * $clk_period}] [get_ports DATA]
set_input_delay {*}$outside -max [expr {0.97 * $clk_period}] [get_ports DATA]

# asynchronous clears
# START rises on a DATA edge and ends 30 ns later, and CLK first rises half a
# bit after that edge. PD is released only while the oscillator is held, half
# a bit or more before the next CLK edge, and a power-down outlasts 0.03 bit
set_input_delay {*}$outside -min [expr {0.03 * $clk_period}] [get_ports {START PD}]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period + 30}] [get_ports START]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports PD]

# STOP must clear the run latch before the ramp's next trip, half a bit after
# the CLK edge, and the latch takes under 100 ns. WAKE gets the same bound
set_output_delay {*}$outside -max [expr {0.5 * $clk_period + 100}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# static pins are set once per part and never change while a frame runs.
# their delay only marks them as constrained
set static [get_ports {SIG* LEN40 TOL*}]
set_input_delay {*}$outside 0 $static
set_false_path -from $static
