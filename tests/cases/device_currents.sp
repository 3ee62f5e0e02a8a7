* device currents at drawn sizes for the ratio hand calculation
.lib @MODELS@ @PROCESS@
.option gmin=1e-15
.temp 25
vdd vdd 0 @VDD@
* pfet_01v8_lvt W 0.42 L 1.0 on, gate at ground, drain at ground
vpon pd 0 0
xpon pd 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
* nfet_01v8_lvt W 0.52 L 0.5 off, gate at ground, drain at vdd
vnoff nd 0 @VDD@
xnoff nd 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.5
.control
set num_threads=1
op
echo DEVICES ion_p=$&i(vpon) ioff_n=$&i(vnoff)
.endc
.end
