int1 input-referred offset with DAC1 held in each state
.include $ROOT/blocks/int1.spice

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Rvcm mid vcm 100k
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS
* The OTA and DAC currents come from the bias block, which draws its own mismatch in each sample.
* Its other outputs carry the loads that OTA2 and DAC2 put on them.
Xbias vdd 0 pd pdb ib ib2 iref iref2 vcm_bias bias_ok bias
XLIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdac2 vdd 0 pd pdb iref2 q qb mid mid dac2
Cvcm vcm_bias 0 10p

* INPUT FROM THE SERVO
* The servo moves the differential input until outp - outn is zero. Its loop gain is the
* integrator's DC gain times 1000, so the residual at the input is far below a microvolt. Its
* output is limited to 1.2 V so that the operating point cannot settle with the inputs beyond
* the rails.
Einp inps mid servo 0 0.5
Einn inns mid servo 0 -0.5
Rsp inps inp 200
Rsn inns inn 200
Bservo servo 0 V=-1.2*tanh(1000*(v(outp) - v(outn))/1.2)

* DUT
Xdut vdd 0 pd pdb rst ib iref q qb vcm inp inn sump sumn sump sumn outp outn int1

* NEXT STAGE INPUT
XR2P1 outp r2p1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P2 r2p1 r2p2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P3 r2p2 r2p3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P4 r2p3 r2p4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P5 r2p4 r2p5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P6 r2p5 r2p6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P7 r2p6 r2p7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P8 r2p7 mid 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N1 outn r2n1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N2 r2n1 r2n2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N3 r2n2 r2n3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N4 r2n3 r2n4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N5 r2n4 r2n5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N6 r2n5 r2n6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N7 r2n6 r2n7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N8 r2n7 mid 0 sky130_fd_pr__res_high_po_0p69 L=52

.save v(vdd) v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1

* DAC1 HIGH
op
let vin_high = v(inp) - v(inn)
let supply = v(vdd)

* DAC1 LOW
alter Vq dc = 0
alter Vqb dc = $&supply
op
let vin_low = v(inp) - v(inn)

* RESULTS
let vos_mv = 1000*(op1.vin_high + vin_low)/2
let fs_v = (op1.vin_high - vin_low)/2
print vos_mv fs_v
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
