# ----------------------------------------------------------------------------
# config.mk  ORFS settings of the BIST on ihp-sg13g2
# ----------------------------------------------------------------------------
HUSLA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# Design
export DESIGN_NAME       = husla_bist
export DESIGN_NICKNAME   = husla_bist
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = $(HUSLA_ROOT)/rtl/husla_bist.sv
export SDC_FILE          = $(HUSLA_ROOT)/flow/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock tree clusters are held to 8 sinks, because the Liberty fanout limit
# of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Fill, no decap cells
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
