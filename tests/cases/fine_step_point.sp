* A second bench for characterisation points: the characteriser's straight
* ramp in batch mode, with a largest step of @STEP@ s that resolves each output
* edge. Each point has an instance of its own, its own input and its own load.
.lib @MODELS@ @PROCESS@
@INCLUDES@
.option gmin=1e-15
.temp @TEMP@
vdd vdd 0 @VDD@
@INSTANCES@
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
quit
.endc
.end
