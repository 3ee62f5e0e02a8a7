alter @v@PIN@[pwl] = [ 0 @FROM@ @START@ @FROM@ @END@ @TO@ ]
alter @cload_@OUT@[capacitance] = @LOAD@
tran @STEP@ @STOP@ 0 @STEP@
meas tran delay trig v(@PIN@) val=@HALF@ @IN_EDGE@=1 targ v(@OUT@) val=@HALF@ @OUT_EDGE@=1
meas tran slew trig v(@OUT@) val=@SLEW_FROM@ @OUT_EDGE@=1 targ v(@OUT@) val=@SLEW_TO@ @OUT_EDGE@=1
meas tran cross when v(@OUT@)=@HALF@ @OUT_EDGE@=1
meas tran charge integ i(vdd) from=0 to=@STOP@
meas tran inputcharge integ i(v@PIN@) from=0 to=@STOP@
meas tran final find v(@OUT@) at=@LAST@
echo POINT delay=$&delay slew=$&slew cross=$&cross charge=$&charge inputcharge=$&inputcharge final=$&final
destroy all
