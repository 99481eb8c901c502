# sar_trim through the kit's stock OpenROAD flow (ORFS), platform sky130hd.
# Run by flow/run_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
export DESIGN_NAME        = sar_trim
export DESIGN_NICKNAME    = sar_trim
export PLATFORM           = sky130hd

export SAR_ROOT          := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_trim.sv
export SDC_FILE           = $(SAR_ROOT)/flow/constraint.sdc
export SAR_SDC            = $(SAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timed and repaired at both ends of the kit's Liberty: the slowest hd view (ss, -40 C, 1.60 V:
# at this supply the cells are slower cold than hot) for setup, the fastest (ff, 100 C, 1.95 V)
# for hold.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A block of about 40 cells: a fixed 60 um square leaves the power grid two straps each way.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.45

# Timing repair after the tree with the SDC read again, clocks propagated (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SAR_ROOT)/flow/post_cts.tcl

# About 60 cells: two threads are as fast as eight, and leave the machine to the simulations.
export NUM_CORES         ?= 2
