current_design wincyc_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {load code[*] rst_n}]
set rising_outputs [get_ports {rst_cycle bit_cycle hold_cycle down busy}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]  ;# 10 fF for the phase generator's gate inputs and wiring

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The host launches load and code on the rising edge and is given a fifth of
# the period. rst_n reaches only the synchroniser and is timed alike.
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The phase generator is checked with the sequencer's outputs 0 to 5 ns after
# the launching edge, so 95 ns of the period is left outside. up is launched
# on the falling edge and is timed from it.
set_output_delay {*}$outside -max [expr {$clk_period - 5.0}] $rising_outputs
set_output_delay {*}$outside -min 0.0 $rising_outputs
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 5.0}] [get_ports up]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports up]
