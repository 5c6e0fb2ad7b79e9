# ----------------------------------------------------------------------------
# config.mk       stock flow settings for gazquad_ctrl on sky130hd
# ----------------------------------------------------------------------------
GAZQUAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GAZQUAD_ROOT := $(abspath $(GAZQUAD_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = gazquad_ctrl
export DESIGN_NICKNAME    = gazquad_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GAZQUAD_ROOT)/rtl/gazquad_ctrl.sv \
                            $(GAZQUAD_ROOT)/rtl/gazquad_trim.sv
export SDC_FILE           = $(GAZQUAD_FLOW)/gazquad_ctrl.sdc

# Corners
# Both lie outside the supply range of 1.71 to 1.89 V on the pessimistic side,
# because the kit has no Liberty at 125 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# Half a reference period, because the fb count is taken on the falling edge
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Repair
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Per-corner slack report
export POST_FINAL_REPORT_TCL = $(GAZQUAD_FLOW)/corners.tcl
