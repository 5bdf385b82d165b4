# ----------------------------------------------------------------------------------------------------
# config.mk  ORFS design configuration of the logic
# ----------------------------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = strobe_ctrl
export DESIGN_NICKNAME = strobe_ctrl
export PLATFORM        = ihp-sg13g2

# ---- sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,reset_sync.sv sync2.sv code_step.sv regs.sv loop_fsm.sv \
                         lock_det.sv slave_update.sv strobe_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/strobe.sdc

# ---- corners
# The flow's own Liberty copies are an older revision than the kit's, so the kit's are timed.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---- floorplan
# About 1300 cells fill half of this core.
export DIE_AREA  = 0 0 230 230
export CORE_AREA = 20 20 210 210
export PLACE_DENSITY = 0.60

# ---- clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- route
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- fill, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- per-corner slack of the routed logic
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
