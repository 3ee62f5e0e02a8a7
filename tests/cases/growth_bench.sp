* growth bench: @CELL@ at tt, 25 C, 0.30 V, 1500 ns input slew, 6 fF load
.lib @MODELS@ tt
.include @NETLIST@
* as in the characteriser and signoff; the default gmin would swamp leakage at 0.30 V
.option gmin=1e-15
.temp 25

* DELAY
* The input ramps over 1500 ns / 0.6, so it passes 20% and 80% 1500 ns apart.
vdd vdd 0 0.30
vin a 0 pwl(0 0 1u 0 3.5u 0.30 100u 0.30 102.5u 0)
xdelay a 0 0 vdd vdd y @CELL@
cload y 0 6f

* LEAKAGE
* One copy in each static state, each with a supply of its own.
vlow low 0 0.30
xlow 0 0 0 low low ylow @CELL@
vhigh high 0 0.30
vhigh_in high_in 0 0.30
xhigh high_in 0 0 high high yhigh @CELL@

.tran 10n 200u 0 10n
.meas tran fall_delay trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1
.meas tran rise_delay trig v(a) val=0.15 fall=1 targ v(y) val=0.15 rise=1
.meas tran fall_final find v(y) at=99u
.meas tran rise_final find v(y) at=199u
.meas tran low_current find i(vlow) at=50u
.meas tran high_current find i(vhigh) at=50u

.control
set num_threads=1
run
quit
.endc
.end
