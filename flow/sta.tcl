# ============================================================================
# sta.tcl : slack of the final database at one library corner
# ============================================================================
read_db      $::env(CAL_FSM_ODB)
read_liberty $::env(CAL_FSM_LIB)
read_sdc     $::env(CAL_FSM_SDC)
read_spef    $::env(CAL_FSM_SPEF)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set result [open $::env(CAL_FSM_RESULT) w]
puts $result "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $result "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
if { [info exists ::env(CAL_FSM_ANTENNA)] } {
  puts $result "antenna [check_antennas -report_file $::env(CAL_FSM_ANTENNA)]"
}
close $result
