# pa_ctrl on sky130hd, for OpenROAD-flow-scripts
export DESIGN_NAME = pa_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/pa_ctrl.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/pa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# The flow repairs only the corners it is given, so both extremes of the supply and
# temperature range are loaded. Synthesis still maps against the platform's typical view.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port buffers
# The sizer leaves the port buffers at buf_4, over the EN pins' transition limit, even with
# footprint matching off, so every port gets a buf_12 from the start.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_12

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Worst slack at each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/corner_slack.tcl
