export DESIGN_NAME = pa_sequencer
export PLATFORM    = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/pa_sequencer.sv
export SDC_FILE      = $(FLOW_SOURCE)/pa_sequencer.sdc

# CORNERS
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# About 100 cells: a sparse core keeps routing quick and clean.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# FINISH
export USE_FILL = 1
