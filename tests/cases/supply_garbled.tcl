# Written by vddmin/supply.tcl.
set figures {status found supply 0.1x5 failing {} calls 21 cell rrsrc__inv_1 process tt temp 25 limit {} commit 0000000 dirty 0}
