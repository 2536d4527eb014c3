baudwake power-down current by block and by bias branch, en low, clock running
.param vin=0 t_period=195.3125n t_clk=20n t_en=1 vdd_en=0
Vdd vdd 0 {vdd}
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/benches/driver.spice

* BLOCKS ON THEIR OWN SUPPLIES
* The top level is wired as in baudwake.spice, with a zero-volt source in each block's supply.
Vsbias vdd vdd_bias 0
Vsint1 vdd vdd_int1 0
Vsint2 vdd vdd_int2 0
Vscmp vdd vdd_cmp 0
Vsseq vdd vdd_seq 0
Xbias vdd_bias 0 pd pdb ib1 ib2 idac1 idac2 vcm bias_ok bias
Xint1 vdd_int1 0 pd pdb rst ib1 idac1 q qb vcm inp inn sum1p sum1n sum1p sum1n v1p v1n int1
Xint2 vdd_int2 0 pd pdb rst ib2 idac2 q qb vcm v1p v1n sum2p sum2n sum2p sum2n v2p v2n int2
Xcmp vdd_cmp 0 clk_cmp v2p v2n q qb qd pd pdb cmp
Xseq vdd_seq 0 clk en bias_ok qd pd pdb rst clk_cmp dout ready seq
Cw_sum1p sum1p 0 30f
Cw_sum1n sum1n 0 30f
Cw_v1p v1p 0 60f
Cw_v1n v1n 0 60f
Cw_sum2p sum2p 0 20f
Cw_sum2n sum2n 0 20f
Cw_v2p v2p 0 40f
Cw_v2n v2n 0 40f
Cw_q q 0 50f
Cw_qb qb 0 50f
Cw_qd qd 0 20f
Cw_clk_cmp clk_cmp 0 30f
Cw_pd pd 0 60f
Cw_pdb pdb 0 60f
Cw_rst rst 0 40f
Cw_bias_ok bias_ok 0 10f
Cw_ib1 ib1 0 40f
Cw_ib2 ib2 0 40f
Cw_idac1 idac1 0 40f
Cw_idac2 idac2 0 40f
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
save vdd#branch vsbias#branch vsint1#branch vsint2#branch vscmp#branch vsseq#branch bdrvp#branch bdrvn#branch
save @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmu.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xsp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpo2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xpb2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xvp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xpz.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xzp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xis1p.msky130_fd_pr__pfet_01v8[id] @m.xbias.xizp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xa1p.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xa2p.msky130_fd_pr__pfet_01v8[id] @m.xbias.xa3p.msky130_fd_pr__pfet_01v8[id] @m.xbias.xa4p.msky130_fd_pr__pfet_01v8[id] @m.xbias.xop.msky130_fd_pr__pfet_01v8[id] @m.xbias.xdp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xdp2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xdp3.msky130_fd_pr__pfet_01v8[id]

* CLOCK RUNNING, THEN HELD LOW
* The second run gives the sequencer's leakage alone, and the difference its clock power.
tran 10n 20u
meas tran i_vdd avg vdd#branch from=10u to=20u > /dev/null
meas tran i_bias avg vsbias#branch from=10u to=20u > /dev/null
meas tran i_int1 avg vsint1#branch from=10u to=20u > /dev/null
meas tran i_int2 avg vsint2#branch from=10u to=20u > /dev/null
meas tran i_cmp avg vscmp#branch from=10u to=20u > /dev/null
meas tran i_seq avg vsseq#branch from=10u to=20u > /dev/null
meas tran i_inp avg bdrvp#branch from=10u to=20u > /dev/null
meas tran i_inn avg bdrvn#branch from=10u to=20u > /dev/null
meas tran i_xp1 avg @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xp2 avg @m.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xmu avg @m.xbias.xmu.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpr avg @m.xbias.xpr.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xsp1 avg @m.xbias.xsp1.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xp4 avg @m.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpd avg @m.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpo1 avg @m.xbias.xpo1.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpo2 avg @m.xbias.xpo2.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpo avg @m.xbias.xpo.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpb1 avg @m.xbias.xpb1.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xpb2 avg @m.xbias.xpb2.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xvp avg @m.xbias.xvp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xpz avg @m.xbias.xpz.msky130_fd_pr__pfet_01v8_lvt[id] from=10u to=20u > /dev/null
meas tran i_xzp avg @m.xbias.xzp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xis1p avg @m.xbias.xis1p.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xizp avg @m.xbias.xizp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xa1p avg @m.xbias.xa1p.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xa2p avg @m.xbias.xa2p.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xa3p avg @m.xbias.xa3p.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xa4p avg @m.xbias.xa4p.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xop avg @m.xbias.xop.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xdp1 avg @m.xbias.xdp1.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xdp2 avg @m.xbias.xdp2.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
meas tran i_xdp3 avg @m.xbias.xdp3.msky130_fd_pr__pfet_01v8[id] from=10u to=20u > /dev/null
let i_vdd_na = -1e9*i_vdd
let i_bias_na = 1e9*i_bias
let i_int1_na = 1e9*i_int1
let i_int2_na = 1e9*i_int2
let i_cmp_na = 1e9*i_cmp
let i_seq_na = 1e9*i_seq
let i_inp_na = 1e9*i_inp
let i_inn_na = 1e9*i_inn
let i_xp1_na = 1e9*i_xp1
let i_xp2_na = 1e9*i_xp2
let i_xmu_na = 1e9*i_xmu
let i_xpr_na = 1e9*i_xpr
let i_xsp1_na = 1e9*i_xsp1
let i_xp4_na = 1e9*i_xp4
let i_xpd_na = 1e9*i_xpd
let i_xpo1_na = 1e9*i_xpo1
let i_xpo2_na = 1e9*i_xpo2
let i_xpo_na = 1e9*i_xpo
let i_xpb1_na = 1e9*i_xpb1
let i_xpb2_na = 1e9*i_xpb2
let i_xvp_na = 1e9*i_xvp
let i_xpz_na = 1e9*i_xpz
let i_xzp_na = 1e9*i_xzp
let i_xis1p_na = 1e9*i_xis1p
let i_xizp_na = 1e9*i_xizp
let i_xa1p_na = 1e9*i_xa1p
let i_xa2p_na = 1e9*i_xa2p
let i_xa3p_na = 1e9*i_xa3p
let i_xa4p_na = 1e9*i_xa4p
let i_xop_na = 1e9*i_xop
let i_xdp1_na = 1e9*i_xdp1
let i_xdp2_na = 1e9*i_xdp2
let i_xdp3_na = 1e9*i_xdp3
print i_vdd_na i_bias_na i_int1_na i_int2_na i_cmp_na i_seq_na i_inp_na i_inn_na
print i_xp1_na i_xp2_na i_xmu_na i_xpr_na i_xsp1_na i_xp4_na i_xpd_na i_xpo1_na i_xpo2_na
print i_xpo_na i_xpb1_na i_xpb2_na i_xvp_na i_xpz_na i_xzp_na i_xis1p_na i_xizp_na i_xa1p_na
print i_xa2p_na i_xa3p_na i_xa4p_na i_xop_na i_xdp1_na i_xdp2_na i_xdp3_na

alter @vclk[pulse] = [ 0 0 20n 1n 1n 96.65625n 195.3125n ]
tran 10n 20u
meas tran i_seq_still avg vsseq#branch from=10u to=20u > /dev/null
let i_seq_still_na = 1e9*i_seq_still
print i_seq_still_na
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
