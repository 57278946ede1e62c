# OpenROAD-flow-scripts configuration of the DWA pointer on sky130hd

export DESIGN_NAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dwa.sv
export SDC_FILE = $(DESIGN_DIR)/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# Without ABC the adders stay as mapped cells rather than slow ripple chains.
export SYNTH_ARGS = -noabc

# slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is wide enough for two straps of met4 and met5 at their 27 um pitch.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.2

# hooks
export DWA_SDC_FILE = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/clock.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
