# Search logic on sky130hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mppt
export DESIGN_NICKNAME = mppt
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mppt.sv
export SDC_FILE = $(FLOW_DIR)/mppt.sdc

# repair at the ends of the logic's own supply window
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave 10 um between the pins and the core, because pins on met3 beside the edge's met4
# strap broke metal spacing with a core sized by utilization alone.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.6

export OR_SEED = 1
