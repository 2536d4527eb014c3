bias with en high and a dead core whose start-up nodes read running
* The dead state is set by .ic, as a long dip to about 0.6 V would leave it: vbn discharged, vbp and
* the mirror gates at vdd, sense and run high. The core must restart and bias_ok must fall until it does.
Vs vdd_s 0 {vdd}
Vb vdd_s vdd 0
Xb vdd 0 0 vdd_s ib1 ib2 id1 id2 vcm ok bias
Vib1 ib1 ib1_l 0
XLB1 ib1_l ib1_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd1 vdd 0 0 vdd_s id1 q 0 o1 o1 dac1
Xd2 vdd 0 0 vdd_s id2 q 0 o2 o2 dac2
Cvcm vcm 0 10p
Rq vdd_s q 50
Eo1 o1 0 vdd 0 0.5
Eo2 o2 0 vdd 0 0.5
.ic v(xb.vbn)=0 v(xb.vbp)={vdd} v(xb.nsum)={vdd} v(xb.npo)={vdd} v(xb.sense)={vdd} v(xb.run)={vdd}

.control
set num_threads=1
option method=gear
save v(ok) i(vib1) v(vdd)
tran 5n 20u 0 20n
meas tran ib avg i(vib1) from=16u to=20u > /dev/null
meas tran ok_end min v(ok) from=16u to=20u > /dev/null
meas tran ok_min min v(ok) from=0 to=20u > /dev/null
let t_ib = vecmax(time*(abs(i(vib1)-ib) gt 0.05*abs(ib)))
let dead_start_us = t_ib*1e6
let dead_ib_ua = ib*1e6
let dead_ok_end_v = ok_end
let dead_ok_min_v = ok_min
echo "dead_start_us = $&dead_start_us"
echo "dead_ib_ua = $&dead_ib_ua"
echo "dead_ok_end_v = $&dead_ok_end_v"
echo "dead_ok_min_v = $&dead_ok_min_v"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
