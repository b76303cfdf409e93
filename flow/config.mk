export DESIGN_NAME = fosca_decimator
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/fosca_decimator.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the sed in the stock flow would hand abc the period in ns as if it were ps
export ABC_CLOCK_PERIOD_IN_PS = 500000

# timing at both ends of the supply and temperature range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# The input and output delays count from the clock's mean arrival at the registers, so the SDC is
# read again once the tree is built and timing is repaired after that instead of in the CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC = $(SDC_FILE)

# legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/conb_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/conb_padding.tcl
