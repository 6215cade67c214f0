# ------------------------------------------------------------------------------
# config.mk   flow platform of the seven_carry row
# ------------------------------------------------------------------------------

export PROCESS                       = ihp-sg13g2

include $(PLATFORM_DIR)/library.mk

# ------------------------------------------------------------------------------
# Technology and library
# ------------------------------------------------------------------------------

export TECH_LEF                      = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF                        = $(SEVEN_CARRY_LEF)
export LIB_FILES                     = $(PLATFORM_DIR)/lib/seven_carry_tt_1p20V_25C.lib
export GDS_FILES                     = $(SEVEN_CARRY_GDS)
export KLAYOUT_TECH_FILE             = $(PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP                 = $(PLATFORM_DIR)/sg13g2.map

# OpenRCX writes 6_final.spef of each routed block, which the final STA reads
export RCX_RULES                     = $(PLATFORM_DIR)/rcx_patterns.rules

# The resizer may neither insert nor swap any cell of the library
export DONT_USE_CELLS                = $(SEVEN_CARRY_CELLS)

# ------------------------------------------------------------------------------
# Fixed netlists
# ------------------------------------------------------------------------------

# The structural Verilog is the netlist, so synthesis only copies it
export SYNTH_NETLIST_FILES           = $(VERILOG_FILES)

export PRE_FLOORPLAN_TCL             = $(PLATFORM_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS             = 1
export GPL_TIMING_DRIVEN             = 0
export PRE_RESIZE_TCL                = $(PLATFORM_DIR)/fixed_netlist.tcl
export PRE_CTS_TCL                   = $(PLATFORM_DIR)/fixed_netlist.tcl
export SKIP_REPAIR_TIE_FANOUT        = 1
export SKIP_CTS_REPAIR_TIMING        = 1
export SKIP_INCREMENTAL_REPAIR       = 1
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export MAKE_TRACKS                   = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL                   = $(PLATFORM_DIR)/tapcell.tcl
export TAP_CELL_NAME                 = TAP
export PDN_TCL                       = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V                  ?= Metal2
export IO_PLACER_H                  ?= Metal3

# Room for the supply rings between core and die
export CORE_MARGIN                  ?= 17.5

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------

export PLACE_DENSITY                ?= 0.65
export FILL_CELLS                    = FILL1 FILL2

export MIN_ROUTING_LAYER            ?= Metal2
export MAX_ROUTING_LAYER            ?= Metal5
export ROUTING_LAYER_ADJUSTMENT     ?= 0.05

export PWR_NETS_VOLTAGES            ?= VDD 1.2
export GND_NETS_VOLTAGES            ?= VSS 0.0
export IR_DROP_LAYER                ?= Metal1
