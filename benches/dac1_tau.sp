dac1 gate-filter corner and time constant, small-signal, with the bypass open
.include $ROOT/blocks/dac1.spice
.include $ROOT/blocks/dac2.spice
.include $ROOT/blocks/bias.spice

* SUPPLY AND CONTROLS
* The operating point has the timer run out (ramp at vdd), so the bypass is open and ng is held by
* its chain alone. A small current at iref moves the reference; ng follows through the filter.
Vs vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS, DACS AND LOADS
Xb vdd 0 pd pdb ib1 ib2 id1 id2 vcm ok bias
XLB1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cvcm vcm 0 10p
Xd1 vdd 0 pd pdb id1 q qb o1p o1n dac1
Xd2 vdd 0 pd pdb id2 q qb o2p o2n dac2
Iac 0 id1 dc 0 ac 1n
Vo1p o1p 0 {vdd/2}
Vo1n o1n 0 {vdd/2}
Vo2p o2p 0 {vdd/2}
Vo2n o2n 0 {vdd/2}

.control
set num_threads=1
op
let bypass_open = v(xd1.filter_on) gt 0.5*v(vdd)
let ng_off_uv = 1e6*(v(xd1.ng) - v(id1))
ac dec 40 0.01 100k

* CORNER FROM THE LOW-FREQUENCY LEVEL
let h = abs(v(xd1.ng)/v(id1))
let h0 = h[0]
let h3 = h0/sqrt(2)
meas ac fc when h=h3 fall=1 > /dev/null
let dac1_fc_hz = fc
let dac1_tau_ms = 1e3/(2*pi*fc)
let dac1_bypass_open = op1.bypass_open
let dac1_ng_off_uv = op1.ng_off_uv
echo "dac1_fc_hz = $&dac1_fc_hz"
echo "dac1_tau_ms = $&dac1_tau_ms"
echo "dac1_bypass_open = $&dac1_bypass_open"
echo "dac1_ng_off_uv = $&dac1_ng_off_uv"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
