FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cosca_seq
export PLATFORM = ihp-sg13g2

# whatever rtl/ holds, less the cosimulation wrapper
export VERILOG_FILES = $(sort $(filter-out %_cosim.sv,$(wildcard $(ROOT)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the core and the always-on part stay modules of their own, because the column puts the core behind its
# power-down header; the Makefile cuts both out of this netlist for the kit-cell testbenches
export SYNTH_KEEP_MODULES = cosca_seq_core cosca_seq_aon
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/canonicalize.tcl

# both corners are repaired and reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65

# unbuffered ports keep the routed cells close to the simulated netlist
export DONT_BUFFER_PORTS = 1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed before detailed routing break it, so only plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
