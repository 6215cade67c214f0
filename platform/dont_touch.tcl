# ------------------------------------------------------------------------------
# dont_touch.tcl   freezes the structural netlist before the floorplan
# ------------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/fixed_netlist.tcl

set_dont_touch [get_nets *]

# Supply pins are joined before the instances are frozen, because global_connect
# skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
