PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = fostile_logic
export DESIGN_NICKNAME = fostile_logic
export PLATFORM        = ihp-sg13g2

# The behavioural clock gate of rtl/ would be synthesised as a latch and a gate, so the
# flow reads its own copy, which the platform's clock-gate map turns into the kit's
# integrated clock gate. Without the define that map passes the clock through ungated.
FLOW_SOURCES = $(PROJECT_DIR)/flow/gated_clock.sv
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*_pkg.sv)) \
                            $(sort $(filter-out %_pkg.sv $(addprefix $(PROJECT_DIR)/rtl/,$(notdir $(FLOW_SOURCES))), \
                                     $(wildcard $(PROJECT_DIR)/rtl/*.sv))) \
                            $(FLOW_SOURCES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# State registers keep their RTL encoding, so that every flip-flop carries the name and
# the value of an RTL register and takes its activity from the locked simulation.
export SYNTH_ARGS = -nofsm

# both Liberty corners for repair and reports
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 68
export PLACE_DENSITY    = 0.74

# tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/global_route.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair moves after the tree, once the SDC has been read again with port
# delays from the mean clock arrival. The flow unsets SDC_FILE before that hook runs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export FOSTILE_SDC            = $(SDC_FILE)

# slack at each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/final_report.tcl

# decap cells placed after routing are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
