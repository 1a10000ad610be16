current_design gray_to_binary

# CLOCK
create_clock -name clk -period 2.5 -waveform {0 1.25} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_input_transition 0.05 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# GRAY INPUTS
# q4..q0 change 0.343 to 0.574 ns after clk rises: the earliest and latest
# change over the three corners in the ramp bench of the CI run of 637f8eb.
# The delays count from the clk pin, where they were measured, so the tree's
# latency to the falling-edge registers adds to the setup margin.
set gray_inputs [get_ports {gray[*]}]
set_input_delay -clock clk -max 0.574 $gray_inputs
set_input_delay -clock clk -min 0.343 $gray_inputs
set_input_transition 0.1 $gray_inputs

# RESET AND POWER-DOWN
# rst_n and pd change only in power-down and reset, while code4..code0 are
# not valid, so neither has a timed path.
set asynchronous_inputs [get_ports {rst_n pd}]
set_input_transition 0.1 $asynchronous_inputs
set_false_path -from $asynchronous_inputs

# CODE OUTPUTS
# code4..code0 are read at the next falling edge of clk, at the receiver's
# own clk pin. The receiver's wiring and setup get 0.5 ns; the block's clock
# tree and clock-to-output take the rest of the period.
set code_outputs [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -max 0.5 $code_outputs
set_output_delay -clock clk -clock_fall -min 0 $code_outputs
set_load 0.01 $code_outputs
