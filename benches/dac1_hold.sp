dac1 held gate over a long hold after wake-up and after a loss of the reference
.include $ROOT/blocks/dac1.spice
.include $ROOT/blocks/dac2.spice
.include $ROOT/blocks/bias.spice
.param t_loss=300m t_stop=600m

* SUPPLY AND CONTROLS
* pd falls at 2 us. The bias block alone is powered down for 20 us at t_loss, as after a supply dip
* with en high, while DAC1 stays enabled.
Vs vdd 0 {vdd}
Vpd pd_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vpdb pdb_s 0 pwl(0 0 2u 0 2.001u {vdd})
Rpd pd_s pd 50
Rpdb pdb_s pdb 50
Vbpd bpd_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 {t_loss} 0 {t_loss+1n} {vdd} {t_loss+20u} {vdd} {t_loss+20.001u} 0)
Vbpdb bpdb_s 0 pwl(0 0 2u 0 2.001u {vdd} {t_loss} {vdd} {t_loss+1n} 0 {t_loss+20u} 0 {t_loss+20.001u} {vdd})
Rbpd bpd_s bpd 50
Rbpdb bpdb_s bpdb 50
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS, DACS AND LOADS
Xb vdd 0 bpd bpdb ib1 ib2 id1 id2 vcm ok bias
XLB1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cvcm vcm 0 10p
Xd1 vdd 0 pd pdb id1 q qb o1p o1n dac1
Xd2 vdd 0 pd pdb id2 q qb o2p o2n dac2
Vo1p o1p 0 {vdd/2}
Vo1n o1n 0 {vdd/2}
Vo2p o2p 0 {vdd/2}
Vo2n o2n 0 {vdd/2}
Vhalf half 0 {vdd/2}

.control
set num_threads=1
option method=gear
* The held level is read to microvolts, so the tolerances are far below the defaults.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save i(vo1p) v(xd1.filter_on) v(xd1.ng) v(id1) v(xd1.lost) v(half)

* Small steps only around the two releases. Nothing switches in between, so the step may grow to 1 ms.
tran 20n 600m 0 1m

* FIRST RELEASE
meas tran t_rel when v(xd1.filter_on)=v(half) rise=1 > /dev/null
let t_pre = t_rel - 0.5u
let t_post = t_rel + 5u
let t_10m = t_rel + 10m
let t_100m = t_rel + 100m
meas tran i_pre find i(vo1p) at=$&t_pre > /dev/null
meas tran i_post find i(vo1p) at=$&t_post > /dev/null
meas tran i_10m find i(vo1p) at=$&t_10m > /dev/null
meas tran i_100m find i(vo1p) at=$&t_100m > /dev/null
meas tran i_end1 avg i(vo1p) from=290m to=299m > /dev/null
meas tran ng_end avg v(xd1.ng) from=290m to=299m > /dev/null
meas tran iref_end avg v(id1) from=290m to=299m > /dev/null

* LOSS OF THE REFERENCE
let t_loss = 300m
meas tran t_close when v(xd1.filter_on)=v(half) fall=1 > /dev/null
meas tran t_rel2 when v(xd1.filter_on)=v(half) rise=last > /dev/null
let t_post2 = t_rel2 + 5u
meas tran i_post2 find i(vo1p) at=$&t_post2 > /dev/null
meas tran i_end2 avg i(vo1p) from=590m to=599m > /dev/null

* FIGURES
* Currents are into the output node, so -i(vo1p) is what DAC1 delivers.
let hold_release_us = (t_rel - 2u)*1e6
let hold_i_ua = -i_end1*1e6
let hold_pre_pct = 100*(i_pre - i_end1)/i_end1
let hold_step_pct = 100*(i_post - i_end1)/i_end1
let hold_ng_off_uv = 1e6*(ng_end - iref_end)
let hold_drift_10m_pct = 100*(i_10m - i_end1)/i_end1
let hold_drift_100m_pct = 100*(i_100m - i_end1)/i_end1
let tau_fit_ms = 1e3*(100m - 10m)/ln((i_10m - i_end1)/(i_100m - i_end1))
let loss_close_us = (t_close - t_loss)*1e6
let loss_reopen_us = (t_rel2 - t_loss - 20u)*1e6
let loss_step_pct = 100*(i_post2 - i_end2)/i_end2
let loss_end_err_pct = 100*(i_end2 - i_end1)/i_end1
echo "hold_release_us = $&hold_release_us"
echo "hold_i_ua = $&hold_i_ua"
echo "hold_pre_pct = $&hold_pre_pct"
echo "hold_step_pct = $&hold_step_pct"
echo "hold_ng_off_uv = $&hold_ng_off_uv"
echo "hold_drift_10m_pct = $&hold_drift_10m_pct"
echo "hold_drift_100m_pct = $&hold_drift_100m_pct"
echo "tau_fit_ms = $&tau_fit_ms"
echo "loss_close_us = $&loss_close_us"
echo "loss_reopen_us = $&loss_reopen_us"
echo "loss_step_pct = $&loss_step_pct"
echo "loss_end_err_pct = $&loss_end_err_pct"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
