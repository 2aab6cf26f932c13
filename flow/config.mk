# decimator through the stock OpenROAD flow (ORFS, sky130hd); run by flow/run.sh, which sets WORK_HOME
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decimator
export PLATFORM = sky130hd

# the RTL as it stands at run time
export VERILOG_FILES = $(FLOW_DIR)/../rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# Yosys's own reader stops at a function's return statement in the RTL; slang reads it
export SYNTH_HDL_FRONTEND = slang

# Yosys maps for a 1 ns target when it reads the period from the SDC in ps; the clock is 1000 ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000
# at 1 MHz nothing is near critical, so map for area
export ABC_AREA = 1

# The flow repairs what it loads: both sign-off corners, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is the only tight check (flop to flop with no logic, as in the en synchroniser, and ph,
# which may move at the edge); repair 0.1 ns past the SDC's hold uncertainty, so that the routed
# design still holds at the fast corner once its extracted parasitics are read
export HOLD_SLACK_MARGIN = 0.1

# About 740 cells from synthesis and 820 after the flow, plus taps: a square core of about
# 126 um, with room for the hold buffers and a route that ends clean in a few iterations
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# the detailed router's seed, the flow's only one
export OR_SEED = 1
