# ------------------------------------------------------------------------------
# post_cts.tcl   timing repair once the clock tree is built
# ------------------------------------------------------------------------------
# The flow has dropped SDC_FILE by this step, so the constraints are read again
# from their own variable, with the tree's latency now propagated.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
