# Timing sign-off of the routed logic

# Load the routed design at both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Annotate the parasitics
set spef $::env(RESULTS_DIR)/6_final.spef
if {[file exists $spef]} {
  puts "parasitics from $spef"
  read_spef $spef
  report_parasitic_annotation
} else {
  puts "parasitics estimated from placement, no $spef"
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

# Count the cells
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
    incr cells
  }
}
puts "cells $cells"

# Report the slack of each path group
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "slack $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}

# Keep the worst paths in the log
report_checks -path_delay max -scenes slow -digits 3
report_checks -path_delay min -scenes fast -digits 3
check_setup -verbose
