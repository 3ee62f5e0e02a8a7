# Runs from the project root: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/src_block/config.mk
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = src_block
export DESIGN_NICKNAME = src_block
export PLATFORM = sky130hd

# STRUCTURAL NETLIST
# Given as the synthesised netlist, so Yosys never runs on it.
export SYNTH_NETLIST_FILES = $(PROJECT)/block/src_block/src_block.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(PROJECT)/block/src_block/constraint.sdc

# RRSRC CELLS
export ADDITIONAL_LEFS = $(wildcard $(PROJECT)/build/lef/rrsrc/rrsrc__*.lef)
export ADDITIONAL_GDS = $(wildcard $(PROJECT)/build/gds/rrsrc/rrsrc__*.gds)
export ADDITIONAL_LIBS = $(PROJECT)/build/lib/rrsrc__tt_025C_1v80.lib

# The kit's cells of the same functions stay out, so any inverter, NAND2,
# NOR2, AOI21, OAI21, buffer or tie that the resizer could pick is an rrsrc cell.
export DONT_USE_CELLS += sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv_* sky130_fd_sc_hd__clkinvlp_* \
    sky130_fd_sc_hd__nand2_* sky130_fd_sc_hd__nor2_* sky130_fd_sc_hd__a21oi_* sky130_fd_sc_hd__o21ai_* \
    sky130_fd_sc_hd__buf_* sky130_fd_sc_hd__conb_1

# ROW CELLS AND TIES
# The platform sets the tap and tie cells with plain assignments after this
# file is read, so ours override them.
override export TAP_CELL_NAME = rrsrc__tap_1
override export TIEHI_CELL_AND_PORT = rrsrc__conb_1 HI
override export TIELO_CELL_AND_PORT = rrsrc__conb_1 LO
export FILL_CELLS = rrsrc__fill_1

include $(PROJECT)/block/hooks/keep_netlist.mk

# CLOCK NET AS GIVEN
# Clock tree synthesis leaves clk alone, since it would otherwise rewire the
# dont_touch flip-flops and stop with ODB-0370.
export PRE_CTS_TCL = $(PROJECT)/block/src_block/keep_clock.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 7
