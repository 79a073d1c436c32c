# shift16_noload on the Folsa platform
export DESIGN_NAME = shift16_noload
export PLATFORM = folsa

BLOCK_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(BLOCK_HOME)/shift16_noload.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# The flip-flop is wider than the tap distance, so a row segment between
# taps holds at most one; at 44 % detailed placement could not fit them all.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# The fan-out and tie cells are under test, so no step may remove them.
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep.tcl
export PRE_CTS_TCL = $(BLOCK_HOME)/cts.tcl
