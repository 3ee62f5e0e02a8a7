# Written by char/characterise.tcl.
set figures {cell rrsrc__conb_1 corner tt_025C_0v30 vdd 0.30 slews {100 400 1500 5000 15000} loads {0.0005 0.002 0.006 0.015 0.04} levels {{state {} supply 4.33681e-18 leakage 1.3010429999999998e-9}} functional 1 capacitance {} arcs {}}
