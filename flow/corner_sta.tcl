# Timing of one level's routed layout at one corner

# The stock flow loads both corners in one session and reports only the worst slack
# over the two. This step reads the level's final database and extracted parasitics
# with one corner's Liberty alone (the blocks' models of that corner included) and the
# level's own SDC, and writes fundq_sta_CORNER.rpt beside the flow's reports.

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

# load the level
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
puts $out "design $::env(DESIGN_NAME)"
puts $out "corner $corner"
puts $out "liberty $::env($libs_key)"
# seconds in one of the reports' time units
puts $out "time unit [format %.6g [sta::time_ui_sta 1]]"

# count instances, fill cells aside
set instances 0
set blocks [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr instances
  if { [$master isBlock] } {
    dict lappend blocks [$master getName] [$inst getName]
  }
}
puts $out "instances $instances"

# A block's model holds only setup, hold and clock-to-output arcs. Count the pins of
# each block that a path reaches: an input with a finite slack is a path's end, an
# output with one a path's start.
dict for {master names} $blocks {
  puts $out "block $master [llength $names]"
  foreach direction {input output} {
    foreach side {max min} {
      set timed 0
      set pins 0
      set worst ""
      foreach name $names {
        foreach pin [get_pins -of_objects [get_cells $name] -filter "direction == $direction"] {
          if { [get_property $pin is_clock] } {
            continue
          }
          incr pins
          # in the reports' time unit, INF where no path reaches the pin
          set slack [get_property $pin slack_$side]
          if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
            continue
          }
          incr timed
          if { $worst eq "" || $slack < $worst } {
            set worst $slack
          }
        }
      }
      if { $worst eq "" } {
        set worst none
      } else {
        set worst [format %.3f $worst]
      }
      puts $out "block $master ${direction}s timed $side $timed of $pins worst $worst"
    }
  }
}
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
