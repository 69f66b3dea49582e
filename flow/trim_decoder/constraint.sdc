# Trim decoder: combinational, timed from its input ports to its output ports.
#
# The trim buses (gain, offset), en and loop_en are static in operation: a tester
# or the chip's register file writes them and holds them. The only timing that
# matters is that a new code reaches the switches within one cycle of the register
# file's clock, taken as 100 MHz at most, so a virtual clock of 10 ns stands for it.
# The register's clock-to-output and the wiring across the chip take 30% of the
# cycle before the inputs, and the wiring to the switches 20% after the outputs,
# which leaves the decoder half the cycle.
#
# Hold: the outputs drive analog switches, not registers, so nothing downstream
# needs a hold time (output -min 0), and the source may change right at the edge
# (input -min 0); the hold slack is then the decoder's shortest path.

# The platform hands clk_period to synthesis (ABC) by this name
set clk_period 10.0
set input_share 0.3
set output_share 0.2

create_clock -name trim_clock -period $clk_period

set_input_delay -clock trim_clock -max [expr {$clk_period * $input_share}] [all_inputs]
set_input_delay -clock trim_clock -min 0.0 [all_inputs]
set_output_delay -clock trim_clock -max [expr {$clk_period * $output_share}] [all_outputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]

# Register file output as the driver
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# Switch gates (PMOS up to 4.5 um, NMOS 1 um) and the wire across the macro, in pF
set_load 0.02 [all_outputs]

# 5% on-chip variation on cells and nets, read by every stage and by the final
# report at both Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
