# Clock tree names

# Rename the buffers that CTS names after the clock ports in[2] and in[3].
# OpenSTA does not match their escaped brackets in the flow's SPEF, and would
# leave the clock nets without parasitics.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[regexp {^clk.*[][]} $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}
