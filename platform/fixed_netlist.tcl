# ------------------------------------------------------------------------------
# fixed_netlist.tcl   turns the flow's netlist changes into no-ops
# ------------------------------------------------------------------------------

# The floorplan and resize steps have no switch that skips their repair, so
# their helpers are replaced here. The resizer would also stop on a library
# that has no buffer it may use.
proc repair_timing_helper { args } {
  puts "seven_carry: repair_timing skipped, the netlist is fixed"
}

proc repair_design_helper { args } {
  puts "seven_carry: repair_design skipped, the netlist is fixed"
}

# A clock tree would add buffers to a fixed netlist, and the library has no
# clock buffer, so clock_tree_synthesis is replaced as well
proc clock_tree_synthesis { args } {
  puts "seven_carry: clock_tree_synthesis skipped, the netlist is fixed"
}
