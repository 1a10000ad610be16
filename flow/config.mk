export DESIGN_NAME     = gray_to_binary
export DESIGN_NICKNAME = gray_to_binary
export PLATFORM        = sky130hd

FLOW_SOURCE  := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

# PRODUCTS
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/gray_to_binary.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export CALGRAY_SDC        = $(SDC_FILE)

# SYNTHESIS
export SYNTH_ARGS = -noabc

# CORNERS
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# TIMING REPAIR
# The tree's own repair is skipped and rerun after the SDC is read again,
# so that the constraints see the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ROUTING
export OR_SEED = 1
