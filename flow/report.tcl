# worst slack at the slow and fast corners, and antenna violations, of the finished design

set out [open $::env(REPORTS_DIR)/7_meissa_report.rpt w]

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

# the project's SDC, with its derate, and the clock as the tree built it
set ::clock_tree_built 1
read_sdc $::env(MEISSA_ROOT)/flow/meissa_ctrl.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
  foreach {check path} {setup max hold min} {
    set slack [sta::worst_slack -$path -corner $corner]
    puts $out "$check $corner [format %.4f $slack]"
  }
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded

puts $out "antenna [check_antennas -verbose]"
close $out
