export DESIGN_NAME     = amrpll_logic
export DESIGN_NICKNAME = amrpll_logic
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/amrpll_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# No adder map: the kit full adders ripple, and ABC's own carries gained 10 ns of slack at the slow corner here
export ADDER_MAP_FILE =

# FLOORPLAN
# At a placement density of 0.60 detailed route took nine iterations and 301 CPU seconds, at 0.50 five
# iterations and 253 seconds (two flow runs of the same netlist, one at each density, routed layout)
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50

# PINS
# The die follows the synthesised area, and at some sizes the last met4 strap lands at the right edge.
# Its via stacks then sit within met3 spacing of the pins there, which detailed route cannot repair, so
# no pin is placed on the right edge.
export PLACE_PINS_ARGS = -exclude right:*

# CORNERS
# Nearest Liberty to the specification's slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C) corners.
# The kit has no 1.71 V or 125 C view. At 1.60 V and 100 C the slow view is the slower of the two
# candidates, and 1.95 V at -40 C is the fastest view, which is the harder one for hold.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# ROUTING
# The platform's script with met1 derated harder, which starts detailed route with a third fewer violations
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# These replace the flow's own arguments, so its defaults are repeated here. Detailed route reuses the
# access points that global route stored in the database (-no_pin_access), which saves two CPU minutes
# and gives the same routes. Note that the antenna repair after detailed route reruns it with the same
# arguments, and it has not yet had to insert a diode here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
