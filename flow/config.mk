# CITRAL logic on sky130hd

export DESIGN_NAME = citral_logic
export DESIGN_NICKNAME = citral_logic
export PLATFORM = sky130hd

CITRAL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(sort $(wildcard $(CITRAL_ROOT)/rtl/*.sv))
export SDC_FILE = $(CITRAL_ROOT)/flow/citral_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave the adder map empty. The platform's map put the calibration's ones count on fa and ha cells, which
# missed setup at the slow corner by 1.3 ns in a trial and cost global routing minutes of repair.
export ADDER_MAP_FILE :=

# Corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Repair after the tree, with the port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export CITRAL_SDC = $(SDC_FILE)
export CITRAL_PADDING_TCL = $(CITRAL_ROOT)/flow/padding.tcl
export POST_CTS_TCL = $(CITRAL_ROOT)/flow/post_cts.tcl

# Keep conb_1 apart at every legalisation
export PRE_DETAIL_PLACE_TCL = $(CITRAL_PADDING_TCL)
export PRE_CTS_TCL = $(CITRAL_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(CITRAL_PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CITRAL_PADDING_TCL)
