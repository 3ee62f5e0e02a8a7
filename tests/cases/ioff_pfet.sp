* off-current of one pfet_01v8_lvt as extracted, drawn from source and body
* The gate has its own source, as it has in a cell, so gate current is left out.
.lib @MODELS@ @PROCESS@
.option gmin=1e-15
.temp @TEMP@
vdd vdd 0 @VDD@
vgate gate 0 @VDD@
xp 0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@W@ l=@L@ ad=@AD@ pd=@PD@ as=@AS@ ps=@PS@
.control
set num_threads=1
op
echo OFF current=$&i(vdd)
.endc
.end
