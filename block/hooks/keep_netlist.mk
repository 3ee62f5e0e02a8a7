# NETLIST KEPT AS GIVEN
# The flow removes buffers, and instances whose outputs reach no port, from a
# netlist it may edit. Every instance and net is dont_touch before floorplan,
# and released only while the power grid step connects the supply pins.
KEPT_NETLIST_HOOKS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PRE_FLOORPLAN_TCL := $(KEPT_NETLIST_HOOKS)/keep_netlist.tcl
export PRE_PDN_TCL := $(KEPT_NETLIST_HOOKS)/pdn_release.tcl
export POST_PDN_TCL := $(KEPT_NETLIST_HOOKS)/pdn_keep.tcl
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
