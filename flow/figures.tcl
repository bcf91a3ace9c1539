# Sequencer sign-off figures

# The flow sources this after its final report (POST_FINAL_REPORT_TCL), with the
# routed database, both corners, the SDC and the extracted parasitics loaded.
set figures_file $::env(REPORTS_DIR)/figures.txt
set output [open $figures_file w]

# Write worst slacks by corner
foreach corner {slow fast} {
  puts $output "setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]"
  puts $output "hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]"
}

# Count unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $output "unrouted_nets $unrouted"

close $output
puts "Wrote $figures_file"
