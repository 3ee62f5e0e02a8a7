* second delay bench for rrsrc__inv_1: pulse driver and batch measures
.lib @MODELS@ tt
.include @NETLIST@
.option gmin=1e-15
.temp 25
vdd vdd 0 1.8
* 0.2 ns from 20% to 80% is a 0.3333 ns full ramp
va a 0 pulse(0 1.8 1n 0.33333n 0.33333n 4n 10n)
xdut a 0 0 vdd vdd y rrsrc__inv_1
cy y 0 0.006p
.tran 1p 9n
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
