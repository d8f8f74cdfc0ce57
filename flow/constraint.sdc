# Trim register constraints

current_design bulref_trim

# clock
# clk is also the scan clock, so one 10 MHz clock covers every mode.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# jitter and hold margin
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# supply and process spread not in the Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [get_ports {fuse[*] test_mode scan_in scan_load}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n fuse[*] test_mode scan_in scan_load}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# synchronous inputs
# The tester and the transceiver's digital block launch these on the rising edge
# of the same clk. Their register and wiring may take 40 % of the period, and the
# earliest change is taken at the clock edge itself, so hold is met inside the block.
set_input_delay -clock clk -max [expr {0.4 * $period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# outputs
# scan_out is sampled by the tester on the next rising edge with the same budget as
# the inputs. code and code_n only feed the level shifters, which settle in
# microseconds, but they are held to the same budget so that a new code is stable
# well inside one cycle.
set_output_delay -clock clk -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous reset
# rst_n clears every flop directly and its release passes a two-stage synchroniser,
# and every other flop holds its reset value until the synchroniser output rises.
# The pin is therefore timed as an asynchronous input: its delay to the clear pins
# is bounded to a tenth of the period, and it has no hold or removal check. The input
# delay only gives the pin its clock, so that no port is left unconstrained.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
