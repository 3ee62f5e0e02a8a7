# Runs from the project root: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/counter_cmp/config.mk
# with PLATFORM_DIR set to the folder that block/platform.tcl writes.
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = counter_cmp
export DESIGN_NICKNAME = counter_cmp
export PLATFORM = rr12t

# STRUCTURAL NETLIST
# Given as the synthesised netlist, so Yosys never runs on it.
export SYNTH_NETLIST_FILES = $(PROJECT)/block/counter_cmp/counter_cmp.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(PROJECT)/block/counter_cmp/constraint.sdc

# The SDC clock is virtual, so clock tree synthesis finds no clock net to
# build and needs no hook.
include $(PROJECT)/block/hooks/keep_netlist.mk

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 7
