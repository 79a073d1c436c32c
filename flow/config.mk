# Folsa platform for OpenROAD-flow-scripts

# The flow reads this file from the repository; the views it names are
# built by make, and the kit's files that it needs are copied beside them.
FOLSA_ROOT := $(abspath $(PLATFORM_DIR)/..)
FOLSA_PLATFORM := $(FOLSA_ROOT)/build/platform

export PROCESS = 130

# Tech/Libs
export TECH_LEF = $(FOLSA_PLATFORM)/sky130A.tlef
export SC_LEF = $(FOLSA_PLATFORM)/folsa.lef
export GDS_FILES = $(wildcard $(FOLSA_ROOT)/build/gds/folsa_*.gds)

export LIB_FILES = $(FOLSA_ROOT)/build/lib/folsa_tt_025C_1v80.lib
export CORNERS = tt ss
export TT_LIB_FILES = $(FOLSA_ROOT)/build/lib/folsa_tt_025C_1v80.lib
export SS_LIB_FILES = $(FOLSA_ROOT)/build/lib/folsa_ss_100C_1v60.lib

# Every cell may be used; the flow reads the list all the same
export DONT_USE_CELLS =

# Define fill cells
export FILL_CELLS = folsa_fill_1

# Yosys
export TIEHI_CELL_AND_PORT = folsa_conb_1 HI
export TIELO_CELL_AND_PORT = folsa_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = folsa_buf_2 A X
export ABC_DRIVER_CELL = folsa_buf_2
export ABC_LOAD_IN_FF = 5

# Floorplan
export FOLSA_ROW = $(FOLSA_ROOT)/tech/row7t.template
export PLACE_SITE = folsa7t
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = folsa_tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Clock tree and repair
export CTS_BUF_CELL = folsa_buf_2
export HOLD_BUF_CELL = folsa_buf_2

# Route
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(FOLSA_PLATFORM)/rcx_patterns.rules

# KLayout stream-out
export KLAYOUT_TECH_FILE = $(FOLSA_PLATFORM)/folsa.lyt

# IR drop
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1
