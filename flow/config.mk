export DESIGN_NAME     = osc_track
export DESIGN_NICKNAME = osc_track
export PLATFORM        = sky130hd

project := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(project)/rtl/osc_track.sv
export SDC_FILE           = $(project)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys's own brent-kung adders, not the platform's ripple of full adders
export ADDER_MAP_FILE :=

# timed and repaired at both corners, with the kit's libraries just outside the
# datasheet's box (ss 1.71 V 85 C, ff 1.89 V -20 C)
sc_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export FASTROUTE_TCL     = $(project)/flow/fastroute.tcl
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
