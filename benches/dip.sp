baudwake supply dip to 0.6 V with en high, converting at +0.4 V
.param vin=0.4 t_period=195.3125n t_clk=20n t_en=1u vdd_en={vdd}
.param vdip=0.6
* vdd falls from 70 to 71 us, 256 bits after ready, and is back at 77 us
Vdd vdd 0 PWL(0 {vdd} 70u {vdd} 71u {vdip} 76u {vdip} 77u {vdd})
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/blocks/baudwake.spice
.include $ROOT/benches/driver.spice
.include $ROOT/benches/edge_steps.spice
.include $ROOT/benches/start_steps.spice
.include $ROOT/benches/dip_steps.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
* int1 is extracted, so DAC1's nets carry the flat names xdac_*. Its current is read as the drop
* across the half sources' degeneration, which follows ng through the half-source bias.
save v(vdd) v(en) v(ready) v(dout) v(vcm) v(xdut.q) v(xdut.bias_ok) v(xdut.rst) v(xdut.idac1) v(xdut.xint1.xdac_ng) v(xdut.xint1.xdac_psp) v(xdut.xint1.xdac_psn)
* ready is due 92 clocks after en and again 92 clocks after bias_ok returns, then 256 bits are judged
tran 10n 147u
wrdata dip.txt v(vdd) v(en) v(ready) v(dout) v(vcm) v(xdut.q) v(xdut.bias_ok) v(xdut.rst) v(xdut.idac1) v(xdut.xint1.xdac_ng) v(xdut.xint1.xdac_psp) v(xdut.xint1.xdac_psn)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
