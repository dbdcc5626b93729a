# lomrail_seq figures from the routed design

proc stop {message} {
  puts "flow: $message"
  exit 1
}

# Count the detailed router's violations
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $drc_report]} {
  stop "no detailed-router report $drc_report"
}
set violations 0
set lines 0
set file [open $drc_report]
while {[gets $file line] >= 0} {
  if {[string trim $line] ne ""} {
    incr lines
  }
  if {[string match "violation type:*" [string trim $line]]} {
    incr violations
  }
}
close $file
# A report with text but no violation entry is in a form not understood here
if {$lines > 0 && $violations == 0} {
  stop "$drc_report has $lines lines but no 'violation type:' entry"
}
puts "flow: $violations violations in $drc_report"

# Load the routed design with both Liberty corners and its extracted wires
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
foreach view {6_final.odb 6_final.spef} {
  if {![file exists $::env(RESULTS_DIR)/$view]} {
    stop "no $view in $::env(RESULTS_DIR)"
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(LOMRAIL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Take the worst slack over both corners
set setup_worst ""
set hold_worst ""
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  # An endless slack means that no path was timed
  foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      stop "no timed path at the $corner corner (slack $slack)"
    }
  }
  puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  if {$setup_worst eq "" || $setup < $setup_worst} {
    set setup_worst $setup
  }
  if {$hold_worst eq "" || $hold < $hold_worst} {
    set hold_worst $hold
  }
}

puts "router_violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
