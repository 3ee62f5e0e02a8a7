# Written by vddmin/supply.tcl.
set figures {status found supply 0.15 failing {} calls 25 cell rrsrc__inv_1 process nokit temp 25 limit {} commit 0000000 dirty 0}
