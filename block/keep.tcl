# ==============================================================================
# keep.tcl    block instances and signal nets marked dont_touch
# ==============================================================================

# Runs once on 1_synth.odb, and the marks stay in every later database, so
# no repair, resizing or buffer removal can change the structural netlist.
# global_connect skips dont_touch instances and PDN cannot pin a dont_touch
# supply, so the supplies are joined first and left unmarked.
source $::env(PLATFORM_DIR)/connect.tcl

set block [ord::get_db_block]
set kept 0
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    $net setDoNotTouch 1
    incr kept
  }
}
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
puts "keep.tcl: [llength [$block getInsts]] instances and $kept signal nets marked dont_touch"
