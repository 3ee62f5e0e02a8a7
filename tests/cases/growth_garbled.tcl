set figures {cell rrsrc__nand2_1 corner tt_025C_0v30 vdd 0.30 slews {400 1500 5000} loads {0.002 0.006
