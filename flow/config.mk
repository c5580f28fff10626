FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gaspar_cfg
export DESIGN_NICKNAME = gaspar_cfg
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gaspar_cfg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow maps with its own abc call afterwards, so synth skips its internal one.
export SYNTH_ARGS = -noabc

# FLOORPLAN
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4.6 5.44 35.42 35.36
export PLACE_DENSITY = 0.5

# CORNERS
# The stock flow repairs at one corner unless given both, so slow and fast
# are loaded side by side from the floorplan on.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Port delays follow the tree, so timing is repaired after the SDC has been
# read again on it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# The flow unsets SDC_FILE before CTS, so the hook reads it under a name of its own.
export GASPAR_SDC = $(SDC_FILE)
