int1 loop gain through a differential Tian probe, common-mode step
.include $ROOT/blocks/int1.spice

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS
* The OTA and DAC currents come from the bias block, so each corner runs on the chip's own
* currents. Its other outputs carry the loads that OTA2 and DAC2 put on them.
Xbias vdd 0 pd pdb ib ib2 iref iref2 vcm_bias bias_ok bias
XLIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdac2 vdd 0 pd pdb iref2 q qb mid mid dac2
Cvcm vcm_bias 0 10p

* REFERENCE WITH STEP
* The step enters through 1 kOhm rather than the 100 kOhm of the bias divider, so the gate
* capacitance does not round the edge and flatter the overshoot. The inputs follow the step, as
* they do when the driver tracks vcm, so the summing nodes move with the outputs and no slow
* R*C tail through the input resistors is read as overshoot.
Vstep vstep mid PWL(0 0 100n 0 101n 10m)
Rvcm vstep vcm 1k

* INPUT WITH DC SERVO
* The servo nulls outp - outn plus the target through a 1e9 s filter, so it sets the operating
* point and is absent from every AC and step result. Its output is limited to 0.3 V so that the
* operating point cannot settle with the inputs beyond the rails.
Vinp inp0 vstep 0.4
Vinn inn0 vstep -0.4
Einp inps inp0 servo 0 0.5
Einn inns inn0 servo 0 -0.5
Rsp inps inp 200
Rsn inns inn 200
Vtarget target 0 0
Esense sense target outp outn 1
Rfilter sense filter 1G
Cfilter filter 0 1
Bservo servo 0 V=-0.3*tanh(300*v(filter))

* DUT AND PROBE
Xdut vdd 0 pd pdb rst ib iref q qb vcm inp inn sump sumn gp gn outp outn int1
Vtp gp sump dc 0 ac 1
Vtn gn sumn dc 0 ac 1 180
Itp 0 gp dc 0 ac 0
Itn 0 gn dc 0 ac 0 180
Cgp gp 0 50f
Cgn gn 0 50f

* NEXT STAGE INPUT AND WIRES
XR2P1 outp r2p1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P2 r2p1 r2p2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P3 r2p2 r2p3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P4 r2p3 r2p4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P5 r2p4 r2p5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P6 r2p5 r2p6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P7 r2p6 r2p7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P8 r2p7 vstep 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N1 outn r2n1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N2 r2n1 r2n2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N3 r2n2 r2n3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N4 r2n3 r2n4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N5 r2n4 r2n5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N6 r2n5 r2n6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N7 r2n6 r2n7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N8 r2n7 vstep 0 sky130_fd_pr__res_high_po_0p69 L=52
Cwp outp 0 200f
Cwn outn 0 200f

.save v(vdd) v(sump) v(sumn) v(gp) v(gn) v(outp) v(outn) i(Vdd) i(Vtp) i(Vtn)

.control
set num_threads=1

* GAIN AT FULL SWING
alter Vtarget dc = -0.8
op
ac dec 2 10 100
let gain_swing_db = db((v(outp)[0] - v(outn)[0])/(v(gp)[0] - v(gn)[0]))
print gain_swing_db
alter Vtarget dc = 0

* OPERATING POINT
op
let idd_ua = -i(Vdd)*1e6
let vocm_mv = 1000*((v(outp) + v(outn))/2 - v(vdd)/2)
print idd_ua vocm_mv

* VOLTAGE INJECTION
ac dec 40 10 2e9
let tv = -(v(sump) - v(sumn))/(v(gp) - v(gn))
let gain_db = db((v(outp)[0] - v(outn)[0])/(v(gp)[0] - v(gn)[0]))
print gain_db
set voltage_plot = $curplot

* CURRENT INJECTION
alter @Vtp[acmag] = 0
alter @Vtn[acmag] = 0
alter @Itp[acmag] = 1
alter @Itn[acmag] = 1
ac dec 40 10 2e9
let ireturn = i(Vtp) - i(Vtn)
let ti = ireturn/(2 - ireturn)

* TIAN COMBINATION AND LAST FALLING CROSSING
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let f = real(frequency)
let k = length(f) - 2
while loop_db[k] < 0
  let k = k - 1
end
let share = loop_db[k]/(loop_db[k] - loop_db[k+1])
let ugf_mhz = exp(ln(f[k]) + share*(ln(f[k+1]) - ln(f[k])))/1e6
let pm_deg = 180 + loop_deg[k] + share*(loop_deg[k+1] - loop_deg[k])
print ugf_mhz pm_deg

* COMMON-MODE STEP
tran 0.05n 1u 0 0.05n
let vocm = (v(outp) + v(outn))/2
let cm_start = vocm[0]
let cm_end = vocm[length(vocm) - 1]
let overshoot = (vecmax(vocm) - cm_end)/(cm_end - cm_start)
* An overshoot under 0.1% reads as 0.1% (zeta 0.91, 73 deg) to keep the logarithm finite.
if overshoot < 1e-3
  let overshoot = 1e-3
end
let zeta = -ln(overshoot)/sqrt(pi^2 + ln(overshoot)^2)
let pm_cm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
print pm_cm_deg
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
