# Timing of the routed fundq_logic at one corner: the flow's own reporting step for the bench.
#
# The stock flow loads both corners in one session and reports only the worst slack over
# the two (reports/.../6_finish.rpt, report_worst_slack). This step reads the flow's final
# database and its extracted parasitics (6_final.odb, 6_final.spef) with one corner's
# Liberty alone and the flow's own SDC, and writes fundq_sta_CORNER.rpt beside the flow's
# reports. fundq/flow.py runs it through the flow's 'make run', once for each corner, with
# FUNDQ_STA_CORNER set to slow or fast.

set corner $::env(FUNDQ_STA_CORNER)
set libs_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($libs_key)] || [llength $::env($libs_key)] == 0 } {
  error "no Liberty for corner $corner ($libs_key is empty)"
}

foreach name {6_final.odb 6_final.spef} {
  if { ![file exists $::env(RESULTS_DIR)/$name] } {
    error "missing $::env(RESULTS_DIR)/$name"
  }
}

source $::env(PLATFORM_TCL)
foreach lib $::env($libs_key) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/fundq_sta_$corner.rpt
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env($libs_key)"
# seconds in one of the reports' time units
puts $out "time unit [format %.6g [sta::time_ui_sta 1]]"
close $out

# The bench reads these two lines; the rest is for people.
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_tns -digits 3 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
set out [open $report a]
puts $out "end of report"
close $out
