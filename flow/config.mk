export DESIGN_NAME     = rhosa_sar
export DESIGN_NICKNAME = rhosa_sar
export PLATFORM        = sky130hd

RHOSA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT   ?= /opt/pdk
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(RHOSA_ROOT)/rtl/rhosa_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RHOSA_ROOT)/flow/rhosa_sar.sdc

# The stock flow unsets SDC_FILE before CTS, and the hook reads the
# constraints again once the tree is built.
export RHOSA_SDC    = $(SDC_FILE)
export POST_CTS_TCL = $(RHOSA_ROOT)/flow/post_cts.tcl

# SYNTHESIS
export ABC_AREA              = 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# CORNERS
# The nearest kit Liberty outside the specification's supply and
# temperature range on each side.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# Repair after CTS runs in the hook, where the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.1
