# ctrl flow configuration
export DESIGN_NAME        = ctrl
export DESIGN_NICKNAME    = ctrl
export PLATFORM           = sky130hd

export SAR_ROOT          := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(SAR_ROOT)/rtl/ctrl.sv $(SAR_ROOT)/rtl/sar_trim.sv
export SDC_FILE           = $(SAR_ROOT)/flow/constraint.sdc
export SAR_SDC            = $(SAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slowest hd view for setup, fastest for hold
# At 1.60 V the cells are slower cold than hot, so the setup view is ss at -40 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fixed 60 um die, two power straps each way
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.45

# repair timing after the tree, clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SAR_ROOT)/flow/post_cts.tcl

# two threads, as fast as eight on this block
export NUM_CORES         ?= 2
