baudwake power-down current, en low, clock running, in-amp held at -0.8, 0 and +0.8 V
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

* ONE RUN AN INPUT
* The in-amp drives inp and inn from its own supply, so a current either way through them is
* drawn by the macro and is added to the supply current.
alter vvin dc=-0.8
tran 10n 20u
meas tran ivdd avg vdd#branch from=10u to=20u > /dev/null
meas tran iinp avg bdrvp#branch from=10u to=20u > /dev/null
meas tran iinn avg bdrvn#branch from=10u to=20u > /dev/null
let vdd_ua = -1e6*ivdd
let in_ua = abs(1e6*iinp) + abs(1e6*iinn)

alter vvin dc=0
tran 10n 20u
meas tran ivdd avg vdd#branch from=10u to=20u > /dev/null
meas tran iinp avg bdrvp#branch from=10u to=20u > /dev/null
meas tran iinn avg bdrvn#branch from=10u to=20u > /dev/null
let vdd_ua = -1e6*ivdd
let in_ua = abs(1e6*iinp) + abs(1e6*iinn)

alter vvin dc=0.8
tran 10n 20u
meas tran ivdd avg vdd#branch from=10u to=20u > /dev/null
meas tran iinp avg bdrvp#branch from=10u to=20u > /dev/null
meas tran iinn avg bdrvn#branch from=10u to=20u > /dev/null
let vdd_ua = -1e6*ivdd
let in_ua = abs(1e6*iinp) + abs(1e6*iinn)

* WORST INPUT
let ipd_ua_m08 = tran1.vdd_ua + tran1.in_ua
let ipd_ua_0 = tran2.vdd_ua + tran2.in_ua
let ipd_ua_p08 = tran3.vdd_ua + tran3.in_ua
let ipd_ua = max(max(ipd_ua_m08, ipd_ua_0), ipd_ua_p08)
let ipd_vdd_ua = max(max(tran1.vdd_ua, tran2.vdd_ua), tran3.vdd_ua)
let ipd_in_ua = max(max(tran1.in_ua, tran2.in_ua), tran3.in_ua)
print ipd_ua ipd_vdd_ua ipd_in_ua ipd_ua_m08 ipd_ua_0 ipd_ua_p08
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
