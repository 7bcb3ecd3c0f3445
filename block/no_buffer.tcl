# ==============================================================================
# no_buffer.tcl    steps that need a buffer, left out
# ==============================================================================

# The resize and CTS steps have no switch of their own, and repair_design
# and clock_tree_synthesis stop with RSZ-0022 and RSZ-0110 while the
# library has no buffer. This hook replaces both for the step it is sourced
# in, and config.mk drops it once buf_16 is built.
proc repair_design_helper { } {
  puts "no_buffer.tcl: repair_design skipped, the library has no buffer"
}

proc clock_tree_synthesis { args } {
  puts "no_buffer.tcl: clock_tree_synthesis skipped, the library has no buffer"
}
