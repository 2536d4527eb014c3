baudwake power-down current, en low, clock running
.param vin=0 t_period=195.3125n t_clk=20n t_en=1 vdd_en=0
Vdd vdd 0 {vdd}
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/blocks/baudwake.spice
.include $ROOT/benches/driver.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

* The default charge tolerance is kept here. With en low every flop but the en synchronizer is held
* cleared, so the counter cannot race. With 0.1 fC the run at ff_hot cost about 7 s of CPU a clock,
* about six times the converting runs' cost, and did not finish in 20 minutes.

.control
set num_threads=1
save vdd#branch v(ready)
tran 10n 20u
meas tran ipd avg vdd#branch from=10u to=20u > /dev/null
let ipd_ua = -1e6*ipd
print ipd_ua
.endc
.end
