# ------------------------------------------------------------------------------
# sequencer.sdc   timing constraints of the sequencer, 50 MHz tester clock
# ------------------------------------------------------------------------------
current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# The tree's own latency counts once it is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# band and test from the host, settled early in the cycle
set_input_delay -max 4.0 -clock clk [get_ports {band[*] test}]
set_input_delay -min 0.5 -clock clk [get_ports {band[*] test}]

# The tester drives rst_n on the falling clock edge.
set_input_delay -max 2.0 -clock clk -clock_fall [get_ports rst_n]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports rst_n]

# The comparator's SR latch settles within the high clock phase after the
# rising edge. The synchroniser covers a late or metastable decision, so the
# phase is the budget for the first flop.
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 0.2  -clock clk [get_ports cmp]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_load 0.02 [all_outputs]
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
