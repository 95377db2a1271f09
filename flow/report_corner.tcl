# ------------------------------------------------------------------------------
# report_corner.tcl   routed-design timing at one corner, 5% derate
# ------------------------------------------------------------------------------
set results $::env(RESULTS)
set report  $::env(REPORT)
set corner  $::env(CORNER_NAME)

# one corner's Liberty only
read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
source       $::env(PLATFORM_DIR)/setRC.tcl
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# derate set here as well, in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Every register data pin (the reset pins among them, for recovery and removal)
# and every output gets a line. An endpoint without a constraint prints INF.
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(LIBERTY)"
puts $out "parasitics $results/6_final.spef"
puts $out "derate early 0.95 late 1.05"
foreach pin [concat [all_registers -data_pins] [all_outputs]] {
  puts $out [format "endpoint %-28s setup %s hold %s" [get_full_name $pin] \
    [get_property $pin slack_max] [get_property $pin slack_min]]
}
puts $out "worst setup [worst_slack -max]"
puts $out "worst hold [worst_slack -min]"
close $out

# ------------------------------------------------------------------------------
# Paths for the log
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
