* characterisation of @CELL@ at @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.option gmin=1e-15
.temp @TEMP@
vdd vdd 0 @VDD@
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
.end
