* drain current sweeps of nfet_01v8_lvt and pfet_01v8_lvt at corner @CORNER@
.lib @MODELS@ @CORNER@
.option gmin=1e-15 abstol=1e-18
* The default abstol of 1 pA lets a dc sweep stop iterating early at
* subthreshold currents, which leaves steps that read as a steep slope.

* SWEEP AND FIXED DRAIN
* The pfet benches take the negated nodes, so one sweep drives every device
* with source and body at ground.
vsweep sweep 0 0
esweep sweep_negative 0 sweep 0 -1
vdrain drain 0 @DRAIN@
edrain drain_negative 0 drain 0 -1

* DEVICES
@DEVICES@
.end
