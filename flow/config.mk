# ----------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings for the controller
# ----------------------------------------------------------------------------
FLOW_DIR     := $(realpath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = foscholder_ctrl
export DESIGN_NICKNAME    = foscholder_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform maps every sum to the library's full adders, whose carry costs
# 0.9 to 1.0 ns a bit at ss_100C_1v60. Left empty, the sums go to ABC with
# the rest of the logic.
export ADDER_MAP_FILE     =

# ---------------------------------------------------------------- corners
# ss at 1.60 V and 100 C is the slowest view the kit gives near the worst of
# 1.71 V and 125 C, and ff at 1.95 V and -40 C the fastest.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- floorplan and place
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# ---------------------------------------------------------------- repair and run
export TNS_END_PERCENT    = 100
export NUM_CORES          = 2
