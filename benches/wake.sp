baudwake wake-up from en rising at +0.4 V
.param vin=0.4 t_period=195.3125n t_clk=20n t_en=1u vdd_en={vdd}
Vdd vdd 0 {vdd}
* the sequencer's flops in Icarus (seq_cosim); the card is the one that analysis/cosim.py writes
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim/seq_logic.vvp"] delay=0.35n
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/build/baudwake_cosim.spice
.include $ROOT/benches/driver.spice
.include $ROOT/benches/edge_steps.spice
* The start-up steps of the cell decks guard the cell flops' clears as bias_ok rises; these flops
* run in Icarus, so the decks go without them.
Xdut vdd 0 inp inn vcm clk en dout ready baudwake_cosim
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
* An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit; the cell decks run at 7.
set xtrtol=7
save v(en) v(ready) v(dout) v(vcm) v(xdut.q) v(xdut.qb) v(xdut.pd) v(xdut.clk_cmp) v(xdut.v2p) v(xdut.v2n)
* en rises at 1 us; ready is due 92 clocks later, then 512 bits are judged
tran 10n 122u
wrdata wake.txt v(en) v(ready) v(dout) v(vcm) v(xdut.q)
* the comparator's release, read by scripts/cmp_release.py
wrdata wake_cmp.txt v(xdut.pd) v(xdut.clk_cmp) v(xdut.q) v(xdut.qb) v(xdut.v2p) v(xdut.v2n)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
