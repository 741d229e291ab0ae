# ----------------------------------------------------------------------------
# sequencer.sdc : 16 MHz clock, asynchronous pd
# ----------------------------------------------------------------------------
current_design sequencer

set clock_period 62.5

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# pd comes from the radio's controller with no relation to clk. Its release is
# taken up by the two-stage synchroniser and the latch of the clock gate, so
# its paths are not timed.
set_false_path -from [get_ports pd]

# servo_wide drives the kit buffer at the analog boundary
set_output_delay [expr {0.2 * $clock_period}] -clock clk [get_ports servo_wide]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
