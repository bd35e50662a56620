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
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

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

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
