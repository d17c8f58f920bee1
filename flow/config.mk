# REDMUL control logic, sky130hd

export DESIGN_NAME     = redmul_ctrl
export DESIGN_NICKNAME = redmul_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(ROOT_DIR)/rtl/redmul_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(FLOW_DIR)/redmul_ctrl.sdc

# Time at the kit's slow and fast corners
# The kit has no Liberty at 125 C, so ss at 100 C and 1.60 V stands for the slow end (its supply
# below 1.71 V), and ff at -40 C and 1.95 V for the fast end.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Report slack by corner, antennas and unrouted nets after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# Use at most two threads, since CI runs the flow beside many simulations
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

# Run the flow up to `make finish` only: the stock `make lvs` fails with this install.
