baudwake wake-up from en rising at +0.4 V
.param vin=0.4 t_period=195.3125n t_clk=20n t_en=1u vdd_en={vdd}
Vdd vdd 0 {vdd}
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/blocks/baudwake.spice
.include $ROOT/benches/driver.spice
.include $ROOT/benches/edge_steps.spice
.include $ROOT/benches/start_steps.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(en) v(ready) v(dout) v(vcm) v(xdut.q)
* en rises at 1 us; ready is due 92 clocks later, then 512 bits are judged
tran 10n 122u
wrdata wake.txt v(en) v(ready) v(dout) v(vcm) v(xdut.q)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
