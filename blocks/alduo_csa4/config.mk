ALDUO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = alduo_csa4
export PLATFORM = alduo
export PLATFORM_DIR = $(ALDUO_ROOT)/build/platform/alduo

# SYNTHESIS
# The structural netlist is read as it is
export SYNTH_NETLIST_FILES = $(ALDUO_ROOT)/blocks/alduo_csa4.v
export SDC_FILE = $(ALDUO_ROOT)/blocks/alduo_csa4/alduo_csa4.sdc

# FLOORPLAN
# Seven rows of 120 sites, with the core's lower edge one row above the die's
export DIE_AREA = 0 0 66.24 48.96
export CORE_AREA = 5.52 5.44 60.72 43.52

# NO BUFFERING
# A buffer or a resized driver on one rail of a pair would skew the pair, so nothing is inserted or resized
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export SKIP_VT_SWAP = 1
export SKIP_CRIT_VT_SWAP = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/dont_touch.tcl

# ROUTE
export OR_SEED = 1
