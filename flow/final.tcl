source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(DAC_CTRL_SDC)

# OpenSTA times a port load set after the parasitics wrongly until they are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

# REPORT
set report $::env(FINAL_REPORT)
set out [open $report w]
puts $out "=== routing"
puts $out "unrouted nets = $unrouted"
close $out
report_parasitic_annotation -report_unannotated
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "\n=== $check $corner"
    close $out
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $report
  }
}
