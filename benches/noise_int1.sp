int1 input-referred noise at the servo operating point
.include $ROOT/blocks/int1.spice

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* INPUT WITH DC SERVO
* The servo acts through a 1e9 s filter and is limited to 0.3 V, so it sets the operating point
* and is absent from the noise transfer. Vsignal is the input reference of the noise analysis.
Vinp inp0 mid 0.4
Vinn inn0 mid -0.4
Einp inps inp0 servo 0 0.5
Einn inns inn0 servo 0 -0.5
Vsignal inpx inps dc 0 ac 1
Rsp inpx inp 200
Rsn inns inn 200
Esense sense 0 outp outn 1
Rfilter sense filter 1G
Cfilter filter 0 1
Bservo servo 0 V=-0.3*tanh(300*v(filter))

* BIAS
* The bias block is the reference of the DAC and the OTA, so its noise is counted.
Xbias vdd 0 pd pdb ib ib2 iref iref2 vcm bias_ok bias
XLIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdac2 vdd 0 pd pdb iref2 q qb mid mid dac2

* DUT
Xdut vdd 0 pd pdb rst ib iref q qb vcm inp inn sump sumn sump sumn outp outn int1

* NEXT STAGE INPUT AND WIRES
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
Cwp outp 0 200f
Cwn outn 0 200f

.control
set num_threads=1

* KLU returns wrong noise, so the sparse solver is forced here
option sparse
noise v(outp, outn) Vsignal dec 20 1 20k 1

* DENSITY AT 1 KHZ
setplot noise1
let f = real(frequency)
let k = 0
while f[k] < 999
  let k = k + 1
end
let density_1k = 1e9*inoise_spectrum[k]

* BAND TOTAL AND PER-DEVICE PARTS
setplot noise2
let in_total_uv = 1e6*inoise_total
let in_1k_nv = noise1.density_1k
print in_total_uv in_1k_nv
print all > noise_parts.txt
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
