# ------------------------------------------------------------------------------
# config.mk   flow settings of the platform test block
# ------------------------------------------------------------------------------

export DESIGN_NAME   = test_row
export PLATFORM      = seven_carry

export VERILOG_FILES = $(DESIGN_DIR)/test_row.v
export SDC_FILE      = $(DESIGN_DIR)/test_row.sdc

# 19 rows of 120 sites on the Metal1 and Metal2 track grids, since the
# platform's straps need a core of 53.6 um in each direction
export DIE_AREA      = 0 0 93.12 91.14
export CORE_AREA     = 17.76 17.64 75.36 73.50
