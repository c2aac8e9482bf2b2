# ORFS design configuration of lane_digital on sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT ?= $(abspath $(FLOW_SOURCE)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lane_digital
export DESIGN_NICKNAME = lane_digital
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,prbs.sv regs.sv seq.sv lane_logic.sv ser32to16.sv) \
                       $(FLOW_SOURCE)/lane_digital.sv
export SDC_FILE = $(FLOW_SOURCE)/lane_digital.sdc

# slow and fast corners of the kit for repair and the final timing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The kit's half and full adders put 0.5 ns a bit on the sequencer's counters and comparators at the
# slow corner, so adders are left to the general mapping.
export ADDER_MAP_FILE :=

# The die is sized for the cells that the flow places, about 37 000 um2 after repair, at 28 %.
export DIE_AREA = 0 0 380 380
export CORE_AREA = 8.28 8.16 371.68 369.92
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/global_route_post.tcl
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
export NUM_CORES ?= 3

# short run: no per-step metrics reports, no IR-drop analysis in the final report
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT = 5
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
