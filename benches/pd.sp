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
save vdd#branch bdrvp#branch bdrvn#branch v(ready)
tran 10n 20u

* SUPPLY AND INPUT CURRENTS
* The in-amp drives inp and inn from its own supply, so a current either way through them is
* drawn by the macro and is added to the supply current.
meas tran ivdd avg vdd#branch from=10u to=20u > /dev/null
meas tran iinp avg bdrvp#branch from=10u to=20u > /dev/null
meas tran iinn avg bdrvn#branch from=10u to=20u > /dev/null
let ipd_vdd_ua = -1e6*ivdd
let ipd_inp_ua = -1e6*iinp
let ipd_inn_ua = -1e6*iinn
let ipd_in_ua = abs(ipd_inp_ua) + abs(ipd_inn_ua)
let ipd_ua = ipd_vdd_ua + ipd_in_ua
print ipd_ua ipd_vdd_ua ipd_in_ua ipd_inp_ua ipd_inn_ua
.endc
.end
