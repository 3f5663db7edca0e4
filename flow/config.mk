# Skip-control logic, stock flow on ihp-sg13g2
export DESIGN_NAME = skip_ctrl
export DESIGN_NICKNAME = skip_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/skip_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/skip_ctrl.sdc

# Slow and fast corners for repair
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The ring needs the 17.5 um margin; a 35 um core holds the few cells at low density
export DIE_AREA = 0 0 70 70
export CORE_AREA = 17.5 17.5 52.5 52.5
export PLACE_DENSITY = 0.5

# Ports drive analog blocks a few microns away, so no port buffers
export DONT_BUFFER_PORTS = 1

# No clock tree: one clock net of seven sinks, within the kit's fanout
# limit of 8, driven by the clock gate block's buffer
export PRE_CTS_TCL = $(FLOW_DIR)/cts_skip.tcl

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler only; no decap cells in the netlist
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
