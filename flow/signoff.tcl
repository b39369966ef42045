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

# Annotate the routed parasitics. Stop if the flow wrote none, because an
# estimate from placement is no sign-off figure.
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} {
  puts "error: no routed SPEF at $spef"
  exit 1
}
puts "parasitics from $spef"
read_spef $spef
report_parasitic_annotation -report_unannotated

# List the outputs without a net
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "no net [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

# Check the constraints
puts "constraint check"
check_setup -verbose
puts "end of constraint check"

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
