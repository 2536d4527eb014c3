dac1 and dac2 output currents with q driven both ways

* SUPPLY AND CONTROLS (pd falls at 2 us, q falls at 16 us)
Vs vdd 0 {vdd}
Vs1 vdd vdd1 0
Vs2 vdd vdd2 0
Vpd pd_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vpdb pdb_s 0 pwl(0 0 2u 0 2.001u {vdd})
Rpd pd_s pd 50
Rpdb pdb_s pdb 50

* Q DRIVER
Vin in_s 0 pwl(0 {vdd} 16u {vdd} 16.001u 0)
Rin in_s in 50
XI1P qb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N qb in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N q qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCES AND OUTPUTS
Ir1 vdd r1 4u
Ir2 vdd r2 0.75u
Xd1 vdd1 0 pd pdb r1 q qb o1p o1n dac1
Xd2 vdd2 0 pd pdb r2 q qb o2p o2n dac2
Vo1p o1p 0 {vdd/2}
Vo1n o1n 0 {vdd/2}
Vo2p o2p 0 {vdd/2}
Vo2n o2n 0 {vdd/2}

.control
set num_threads=1
option method=gear
save i(vs1) i(vs2) i(vo1p) i(vo1n) i(vo2p) i(vo2n)
tran 5n 24u 0 20n

meas tran ipd1 avg i(vs1) from=1u to=1.9u > /dev/null
meas tran ipd2 avg i(vs2) from=1u to=1.9u > /dev/null
meas tran p1h avg i(vo1p) from=15u to=16u > /dev/null
meas tran n1h avg i(vo1n) from=15u to=16u > /dev/null
meas tran p1l avg i(vo1p) from=23u to=24u > /dev/null
meas tran n1l avg i(vo1n) from=23u to=24u > /dev/null
meas tran p2h avg i(vo2p) from=15u to=16u > /dev/null
meas tran n2h avg i(vo2n) from=15u to=16u > /dev/null
meas tran p2l avg i(vo2p) from=23u to=24u > /dev/null
meas tran n2l avg i(vo2n) from=23u to=24u > /dev/null

* SETTLING OF DAC1 AFTER PD FALLS: LAST TIME OUTSIDE 0.5 %
let early = time lt 16u
let t_set = vecmax(time*early*(abs(i(vo1p)-p1h) gt 0.005*abs(p1h)))

* Currents are those the DAC delivers into each output node.
let dac1_outp_q1_ua = p1h*1e6
let dac1_outn_q1_ua = n1h*1e6
let dac1_outp_q0_ua = p1l*1e6
let dac1_outn_q0_ua = n1l*1e6
let dac1_cm_na = -(p1h+n1h)*1e9
let dac2_outp_q1_ua = p2h*1e6
let dac2_outn_q1_ua = n2h*1e6
let dac2_outp_q0_ua = p2l*1e6
let dac2_outn_q0_ua = n2l*1e6
let dac2_cm_na = -(p2h+n2h)*1e9
let dac1_settle_us = (t_set-2u)*1e6
let dac1_ipd_ua = ipd1*1e6
let dac2_ipd_ua = ipd2*1e6
echo "dac1_outp_q1_ua = $&dac1_outp_q1_ua"
echo "dac1_outn_q1_ua = $&dac1_outn_q1_ua"
echo "dac1_outp_q0_ua = $&dac1_outp_q0_ua"
echo "dac1_outn_q0_ua = $&dac1_outn_q0_ua"
echo "dac1_cm_na = $&dac1_cm_na"
echo "dac2_outp_q1_ua = $&dac2_outp_q1_ua"
echo "dac2_outn_q1_ua = $&dac2_outn_q1_ua"
echo "dac2_outp_q0_ua = $&dac2_outp_q0_ua"
echo "dac2_outn_q0_ua = $&dac2_outn_q0_ua"
echo "dac2_cm_na = $&dac2_cm_na"
echo "dac1_settle_us = $&dac1_settle_us"
echo "dac1_ipd_ua = $&dac1_ipd_ua"
echo "dac2_ipd_ua = $&dac2_ipd_ua"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
