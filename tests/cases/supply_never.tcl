# Written by vddmin/supply.tcl.
set figures {status never supply {} failing {} calls 151 cell rrsrc__inv_1 process fs temp 25 limit {{Y = 0.2701 V in state A, expected 0.0 V}} commit 0000000 dirty 0}
