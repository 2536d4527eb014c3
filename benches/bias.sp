bias start-up from enable and from a supply ramp

* EN STEP (pd falls at 5 us, supply steady)
Vsa vdda 0 {vdd}
Vba vdda vdd_ba 0
Vpda pda_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vpdba pdba_s 0 pwl(0 0 5u 0 5.001u {vdd})
Rpda pda_s pda 50
Rpdba pdba_s pdba 50
Xba vdd_ba 0 pda pdba ib1a ib2a id1a id2a vcma oka bias
Vib1a ib1a ib1a_l 0
Vib2a ib2a ib2a_l 0
Vid1a id1a id1a_l 0
Vid2a id2a id2a_l 0
XLB1a ib1a_l ib1a_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2a ib2a_l ib2a_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd1a vdda 0 pda pdba id1a_l qa qba o1pa o1na dac1
Xd2a vdda 0 pda pdba id2a_l qa qba o2pa o2na dac2
Cvcma vcma 0 10p
Vqa qa_s 0 {vdd}
Vqba qba_s 0 0
Rqa qa_s qa 50
Rqba qba_s qba 50
Vo1pa o1pa 0 {vdd/2}
Vo1na o1na 0 {vdd/2}
Vo2pa o2pa 0 {vdd/2}
Vo2na o2na 0 {vdd/2}

* SUPPLY RAMP (0 to vdd in 10 us, en high)
Vsb vddb 0 pwl(0 0 10u {vdd})
Vbb vddb vdd_bb 0
Vpdb pdb_s 0 0
Vpdbb pdbb_s 0 pwl(0 0 10u {vdd})
Rpdb pdb_s pdb 50
Rpdbb pdbb_s pdbb 50
Xbb vdd_bb 0 pdb pdbb ib1b ib2b id1b id2b vcmb okb bias
Vib1b ib1b ib1b_l 0
Vib2b ib2b ib2b_l 0
Vid1b id1b id1b_l 0
Vid2b id2b id2b_l 0
XLB1b ib1b_l ib1b_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2b ib2b_l ib2b_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd1b vddb 0 pdb pdbb id1b_l qb qbb o1b o1b dac1
Xd2b vddb 0 pdb pdbb id2b_l qb qbb o2b o2b dac2
Cvcmb vcmb 0 10p
Vqb qb_s 0 pwl(0 0 10u {vdd})
Vqbb qbb_s 0 0
Rqb qb_s qb 50
Rqbb qbb_s qbb 50
Eo1b o1b 0 vddb 0 0.5
Eo2b o2b 0 vddb 0 0.5

* SUPPLY DIPS WITH EN HIGH (pd falls at 1 us, vdd falls from 20 to 21 us, returns from 26 to 27 us)
* The power-down lines come from the sequencer's drivers, so pd stays low and pdb follows vdd.
* DAC1's bypass has opened before the dip at every corner, so its gate is on the hold chain.
.param vdip1=0.6 vdip2=1.2
Vsc vddc_s 0 pwl(0 {vdd} 20u {vdd} 21u {vdip1} 26u {vdip1} 27u {vdd})
Vbc vddc_s vddc 0
Vpdc pdc_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Bpdbc pdbc_s 0 V=v(vddc_s)*(1-v(pdc_s)/{vdd})
Rpdc pdc_s pdc 50
Rpdbc pdbc_s pdbc 50
Xbc vddc 0 pdc pdbc ib1c ib2c id1c id2c vcmc okc bias
XLB1c ib1c ib1c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2c ib2c ib2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd1c vddc 0 pdc pdbc id1c qc qbc o1pc o1nc dac1
Xd2c vddc 0 pdc pdbc id2c qc qbc o2c o2c dac2
Cvcmc vcmc 0 10p
Rqc vddc_s qc 50
Rqbc qbc 0 50
Eo1c o1c 0 vddc 0 0.5
Vo1pc o1pc o1c 0
Vo1nc o1nc o1c 0
Eo2c o2c 0 vddc 0 0.5

Vsd vddd_s 0 pwl(0 {vdd} 20u {vdd} 21u {vdip2} 26u {vdip2} 27u {vdd})
Vbd vddd_s vddd 0
Vpdd pdd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Bpdbd pdbd_s 0 V=v(vddd_s)*(1-v(pdd_s)/{vdd})
Rpdd pdd_s pdd 50
Rpdbd pdbd_s pdbd 50
Xbd vddd 0 pdd pdbd ib1d ib2d id1d id2d vcmd okd bias
XLB1d ib1d ib1d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2d ib2d ib2d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd1d vddd 0 pdd pdbd id1d qd qbd o1pd o1nd dac1
Xd2d vddd 0 pdd pdbd id2d qd qbd o2d o2d dac2
Cvcmd vcmd 0 10p
Rqd vddd_s qd 50
Rqbd qbd 0 50
Eo1d o1d 0 vddd 0 0.5
Vo1pd o1pd o1d 0
Vo1nd o1nd o1d 0
Eo2d o2d 0 vddd 0 0.5

* R1 COPY (4 x res_high_po_0p69 L=52, 0.4 V across it)
Vr1p r1p 0 {vdd/2+0.2}
Vr1n r1n 0 {vdd/2-0.2}
XR1a r1p r1a 0 sky130_fd_pr__res_high_po_0p69 L=52
XR1b r1a r1b 0 sky130_fd_pr__res_high_po_0p69 L=52
XR1c r1b r1c 0 sky130_fd_pr__res_high_po_0p69 L=52
XR1d r1c r1n 0 sky130_fd_pr__res_high_po_0p69 L=52

.control
set num_threads=1
option method=gear
save vdda vddb vddc vddd v(okc) v(okd) i(vo1pa) i(vo1na) i(vo1pc) i(vo1nc) i(vo1pd) i(vo1nd) i(vba) i(vib1a) i(vib2a) i(vid1a) i(vid2a) i(vib1b) i(vid1b) i(vid2b) i(vr1n) v(oka) v(okb) v(vcma)
tran 5n 46u 0 20n

* SETTLED VALUES
meas tran vddv avg v(vdda) from=0 to=1u > /dev/null
meas tran ib1 avg i(vib1a) from=26u to=30u > /dev/null
meas tran ib2 avg i(vib2a) from=26u to=30u > /dev/null
meas tran id1 avg i(vid1a) from=26u to=30u > /dev/null
meas tran id2 avg i(vid2a) from=26u to=30u > /dev/null
meas tran idd avg i(vba) from=26u to=30u > /dev/null
meas tran ipd avg i(vba) from=2u to=4.9u > /dev/null
meas tran ir1 avg i(vr1n) from=26u to=30u > /dev/null
meas tran ib1r avg i(vib1b) from=26u to=30u > /dev/null
meas tran id1r avg i(vid1b) from=26u to=30u > /dev/null
meas tran id2r avg i(vid2b) from=26u to=30u > /dev/null
meas tran o1p avg i(vo1pa) from=26u to=30u > /dev/null
let dac1_diff_a = i(vo1pa) - i(vo1na)
let dac1_diff_c = i(vo1pc) - i(vo1nc)
let dac1_diff_d = i(vo1pd) - i(vo1nd)
meas tran dac1_a avg dac1_diff_a from=42u to=46u > /dev/null
meas tran dac1_c avg dac1_diff_c from=42u to=46u > /dev/null
meas tran dac1_d avg dac1_diff_d from=42u to=46u > /dev/null
meas tran vcm_run avg v(vcma) from=26u to=30u > /dev/null
meas tran vcm_off avg v(vcma) from=2u to=4.9u > /dev/null

* START-UP: LAST TIME OUTSIDE 5 % OF THE SETTLED CURRENT
let t_ib_en = vecmax(time*(abs(i(vib1a)-ib1) gt 0.05*ib1))
let t_id1_en = vecmax(time*(abs(i(vid1a)-id1) gt 0.05*id1))
let t_id2_en = vecmax(time*(abs(i(vid2a)-id2) gt 0.05*id2))
let t_ib_ramp = vecmax(time*(abs(i(vib1b)-ib1r) gt 0.05*ib1r))
let t_id1_ramp = vecmax(time*(abs(i(vid1b)-id1r) gt 0.05*id1r))
let t_id2_ramp = vecmax(time*(abs(i(vid2b)-id2r) gt 0.05*id2r))
let en = t_ib_en
if t_id1_en > en
  let en = t_id1_en
end
if t_id2_en > en
  let en = t_id2_en
end
let en = en - 5u
let ramp = t_ib_ramp
if t_id1_ramp > ramp
  let ramp = t_id1_ramp
end
if t_id2_ramp > ramp
  let ramp = t_id2_ramp
end
let ramp = ramp - 10u
if ramp < 0
  let ramp = 0
end
let worst = en
if ramp > en
  let worst = ramp
end

* DAC1 ON THE REAL BIAS: LAST TIME OUTSIDE 0.5 %, WHICH ALSO CATCHES A STEP WHEN ITS GATE FILTER OPENS
let t_dac1 = vecmax(time*(abs(i(vo1pa)-o1p) gt 0.005*abs(o1p)))

* BIAS_OK
let half = 0.5*vddv
meas tran t_ok_en when v(oka)=$&half rise=1 from=5u > /dev/null
meas tran t_ok_ramp when v(okb)=$&half rise=last > /dev/null
meas tran vdd_ok find v(vddb) at=$&t_ok_ramp > /dev/null
meas tran t_low when v(vddb)=1.2 > /dev/null
meas tran ok_low max v(okb) from=0 to=$&t_low > /dev/null
* the same as a fraction of the momentary supply once vdd is above 0.4 V, where the logic switches
let ok_frac = (v(okb)/(v(vddb) + 1e-3))*(v(vddb) gt 0.4)
meas tran ok_low_frac max ok_frac from=0 to=$&t_low > /dev/null
let frac_near = 0.99*ok_low_frac
meas tran t_frac when ok_frac=$&frac_near rise=1 > /dev/null
meas tran vdd_frac find v(vddb) at=$&t_frac > /dev/null
* and above 0.6 V
let ok_frac_06 = ok_frac*(v(vddb) gt 0.6)
meas tran ok_low_frac_06 max ok_frac_06 from=0 to=$&t_low > /dev/null
let okramp = t_ok_ramp - 10u
if okramp < 0
  let okramp = 0
end
let r1 = 0.4/ir1

* SUPPLY DIPS
* A dip counts as failed when bias_ok never falls below half the momentary supply between the start
* of the falling edge and the end of the rising edge, or when it is not high from 9 to 13 us after
* the rising edge. DAC1's differential current on each dip instance is read over the last 4 us,
* after its bypass has closed and opened again, against the instance that saw no dip.
let dipc = v(okc) - 0.5*v(vddc)
let dipd = v(okd) - 0.5*v(vddd)
meas tran dipc_min min dipc from=20u to=27u > /dev/null
meas tran dipd_min min dipd from=20u to=27u > /dev/null
meas tran okc_end min v(okc) from=36u to=40u > /dev/null
meas tran okd_end min v(okd) from=36u to=40u > /dev/null
meas tran t_okc when v(okc)=$&half rise=last > /dev/null
meas tran t_okd when v(okd)=$&half rise=last > /dev/null
let dip_failures = (dipc_min ge 0) + (dipd_min ge 0) + (okc_end lt 0.9*vddv) + (okd_end lt 0.9*vddv)
let back_c = t_okc - 27u
if back_c < 0
  let back_c = 0
end
let back_d = t_okd - 27u
if back_d < 0
  let back_d = 0
end
let back = back_c
if back_d > back
  let back = back_d
end
let dip_ok_us = back*1e6
let dip_ok_06_us = back_c*1e6
let dip_ok_12_us = back_d*1e6
let dac1_err_06 = 100*abs(dac1_c/dac1_a - 1)
let dac1_err_12 = 100*abs(dac1_d/dac1_a - 1)
let dip_dac1_err_pct = dac1_err_06
if dac1_err_12 > dip_dac1_err_pct
  let dip_dac1_err_pct = dac1_err_12
end

* FIGURES
let start_us = worst*1e6
let start_en_us = en*1e6
let start_ramp_us = ramp*1e6
let bias_ok_en_us = (t_ok_en-5u)*1e6
let bias_ok_ramp_us = okramp*1e6
let dac1_settle_bias_us = (t_dac1-5u)*1e6
let ib_ua = ib1*1e6
let ib2_ua = ib2*1e6
let idac1_ua = id1*1e6
let idac2_ua = id2*1e6
let i1r1_v = id1*r1
let ibias_ua = idd*1e6
let ipd_bias_ua = ipd*1e6
let vcm_err_mv = 1000*(vcm_run - vddv/2)
let vcm_pd_mv = 1000*vcm_off
echo "start_us = $&start_us"
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
echo "bias_ok_en_us = $&bias_ok_en_us"
echo "bias_ok_ramp_us = $&bias_ok_ramp_us"
echo "dac1_settle_bias_us = $&dac1_settle_bias_us"
echo "ib_ua = $&ib_ua"
echo "ib2_ua = $&ib2_ua"
echo "idac1_ua = $&idac1_ua"
echo "idac2_ua = $&idac2_ua"
echo "i1r1_v = $&i1r1_v"
echo "ibias_ua = $&ibias_ua"
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcm_pd_mv = $&vcm_pd_mv"
echo "vdd_ok_v = $&vdd_ok"
echo "ok_low_max_v = $&ok_low"
echo "ok_low_max_frac = $&ok_low_frac"
echo "ok_low_frac_vdd_v = $&vdd_frac"
echo "ok_low_max_frac_06 = $&ok_low_frac_06"
echo "dip_ok_us = $&dip_ok_us"
echo "dip_ok_06_us = $&dip_ok_06_us"
echo "dip_ok_12_us = $&dip_ok_12_us"
echo "dip_failures = $&dip_failures"
echo "dip_dac1_06_err_pct = $&dac1_err_06"
echo "dip_dac1_12_err_pct = $&dac1_err_12"
echo "dip_dac1_err_pct = $&dip_dac1_err_pct"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
