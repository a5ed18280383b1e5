# bastap logic on the kit's stock OpenROAD flow

BASTAP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = asap7
export DESIGN_NAME = bastap_logic
export DESIGN_NICKNAME = bastap_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(BASTAP_ROOT)/rtl/,bastap_logic.sv bastap_registers.sv bastap_sequencer.sv \
	duty_loop.sv prbs7_word.sv prbs31_word.sv)
export SDC_FILE = $(BASTAP_ROOT)/flow/constraint.sdc

# Map and repair at the slow library corner, and close hold at the fast one
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Repair margins, in the library's ps
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

# Bound the router by its iteration count
export DETAILED_ROUTE_END_ITERATION = 20
export SKIP_LAST_GASP = 1
