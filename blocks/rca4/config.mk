# ------------------------------------------------------------------------------
# config.mk   flow settings of the four-bit ripple-carry adder
# ------------------------------------------------------------------------------

export DESIGN_NAME   = rca4
export PLATFORM      = seven_carry

export VERILOG_FILES = $(DESIGN_DIR)/rca4.v
export SDC_FILE      = $(DESIGN_DIR)/rca4.sdc

# The platform's straps need a core of 53.6 um in each direction; 19 rows
# of 120 sites on the Metal1 and Metal2 track grids
export DIE_AREA      = 0 0 93.12 91.14
export CORE_AREA     = 17.76 17.64 75.36 73.50
