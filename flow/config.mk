export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_ctrl.sdc

# The platform maps adders onto fa and ha cells, whose ripple through the ones count of offset_cal
# missed setup at the slow corner by 1.3 ns. Left to ABC, the adders are built from faster gates.
export ADDER_MAP_FILE :=

# a222oi_1 and a221oi_1 have their six and five inputs packed on li1 so tightly that the detailed
# router could not reach them cleanly. 44 a222oi_1 held a third of the violations left after its
# second iteration, so synthesis builds those functions from other cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1 sky130_fd_sc_hd__a221oi_1

# LIBRARY CORNERS
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Padding keeps neighbouring cells' pin access apart on met1, where the detailed router otherwise
# spent most of its time.
export CORE_UTILIZATION = 30

# The met3 pins on the left and right edges reach about 1 um into the die, and the via stacks of a
# met4 power stripe at the core's edge reach 0.34 um past it. With the default 1 um margin the two
# break the spacing rule whenever the die size puts a stripe at the edge.
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The global routing step has already found every pin's access points and kept them in the
# database, so the detailed router reuses them instead of a second pin access of the same length.
# A diode that the antenna repair inserts after detailed routing has no access point there, so that
# repair runs in our own hook, whose route finds its own.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.05

# REPORTS
# The rows read the timing, violation and area figures written by our own hooks and the router.
# Every stage's metrics report, the IR drop analysis and the GDS merge are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# HOOKS
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/placement_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/placement_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/placement_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/placement_padding.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna_margin.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/antenna_repair.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
