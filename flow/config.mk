# pll_ctrl in the stock ORFS flow for asap7, read by $(FLOW_HOME)/Makefile from the project's root

export PLATFORM          = asap7
export DESIGN_NAME       = pll_ctrl
export DESIGN_NICKNAME   = pll_ctrl

export VERILOG_FILES     = $(abspath logic/pll_ctrl.sv)
export SDC_FILE          = $(abspath flow/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# corners
# Synthesis maps at the slow corner. The platform's default is the fast one.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# repair
# Hold is repaired to 20 ps, because the sign-off sessions read one corner at a time and the
# flow's own session mixes both.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

export NUM_CORES         = 2
