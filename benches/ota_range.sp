int1 and int2 output range where the loaded OTA gain falls 6 dB
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS
* One bias block feeds both integrators, as on the chip.
Xbias vdd 0 pd pdb ib1 ib2 iref1 iref2 vcm bias_ok bias
Cvcm vcm 0 10p

* FIRST INTEGRATOR WITH DC SERVO
* Each servo holds outp - outn at minus its target through a 1e9 s filter and is limited to
* 0.3 V, as in the stability benches, so the fixed input offsets balance the DAC with q high.
* The probe sources carry the 10 Hz gain test.
Vinp1 inp1z mid 0.4
Vinn1 inn1z mid -0.4
Einp1 inps1 inp1z servo1 0 0.5
Einn1 inns1 inn1z servo1 0 -0.5
Rsp1 inps1 inp1 200
Rsn1 inns1 inn1 200
Vtarget1 target1 0 0
Esense1 sense1 target1 out1p out1n 1
Rfilter1 sense1 filter1 1G
Cfilter1 filter1 0 1
Bservo1 servo1 0 V=-0.3*tanh(300*v(filter1))
Xint1 vdd 0 pd pdb rst ib1 iref1 q qb vcm inp1 inn1 sum1p sum1n g1p g1n out1p out1n int1
Vt1p g1p sum1p dc 0 ac 1
Vt1n g1n sum1n dc 0 ac 1 180
Cg1p g1p 0 50f
Cg1n g1n 0 50f
XR2P1 out1p r2p1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P2 r2p1 r2p2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P3 r2p2 r2p3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P4 r2p3 r2p4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P5 r2p4 r2p5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P6 r2p5 r2p6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P7 r2p6 r2p7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2P8 r2p7 mid 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N1 out1n r2n1 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N2 r2n1 r2n2 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N3 r2n2 r2n3 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N4 r2n3 r2n4 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N5 r2n4 r2n5 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N6 r2n5 r2n6 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N7 r2n6 r2n7 0 sky130_fd_pr__res_high_po_0p69 L=52
XR2N8 r2n7 mid 0 sky130_fd_pr__res_high_po_0p69 L=52
Cw1p out1p 0 200f
Cw1n out1n 0 200f

* SECOND INTEGRATOR WITH DC SERVO
Vinp2 inp2z mid 0.15
Vinn2 inn2z mid -0.15
Einp2 inps2 inp2z servo2 0 0.5
Einn2 inns2 inn2z servo2 0 -0.5
Rsp2 inps2 inp2 200
Rsn2 inns2 inn2 200
Vtarget2 target2 0 0
Esense2 sense2 target2 out2p out2n 1
Rfilter2 sense2 filter2 1G
Cfilter2 filter2 0 1
Bservo2 servo2 0 V=-0.3*tanh(300*v(filter2))
Xint2 vdd 0 pd pdb rst ib2 iref2 q qb vcm inp2 inn2 sum2p sum2n g2p g2n out2p out2n int2
Vt2p g2p sum2p dc 0 ac 1
Vt2n g2n sum2n dc 0 ac 1 180
Cg2p g2p 0 50f
Cg2n g2n 0 50f
Ccp out2p 0 20f
Ccn out2n 0 20f
Cw2p out2p 0 50f
Cw2n out2n 0 50f

.save v(g1p) v(g1n) v(out1p) v(out1n) v(g2p) v(g2n) v(out2p) v(out2n)

.control
set num_threads=1

* GAIN AGAINST DIFFERENTIAL OUTPUT
let points = 49
let swing1 = vector(points)
let swing2 = vector(points)
let gain1 = vector(points)
let gain2 = vector(points)
let k = 0
while k < points
  let target = -0.05*k
  alter Vtarget1 dc = $&target
  alter Vtarget2 dc = $&target
  op
  let swing1[k] = v(out1p) - v(out1n)
  let swing2[k] = v(out2p) - v(out2n)
  ac lin 1 10 10
  let gain1[k] = db((v(out1p) - v(out1n))/(v(g1p) - v(g1n)))
  let gain2[k] = db((v(out2p) - v(out2n))/(v(g2p) - v(g2n)))
  let k = k + 1
end

* FIRST SWING 6 DB DOWN
* The swing is read from each operating point, so a servo that runs out of range cannot overstate
* it. A range beyond the sweep reads as the last point reached.
let range1_v = swing1[points - 1]
let k = points - 1
while k > 0
  if gain1[k] < gain1[0] - 6
    let share = (gain1[k-1] - gain1[0] + 6)/(gain1[k-1] - gain1[k])
    let range1_v = swing1[k-1] + share*(swing1[k] - swing1[k-1])
  end
  let k = k - 1
end
let range2_v = swing2[points - 1]
let k = points - 1
while k > 0
  if gain2[k] < gain2[0] - 6
    let share = (gain2[k-1] - gain2[0] + 6)/(gain2[k-1] - gain2[k])
    let range2_v = swing2[k-1] + share*(swing2[k] - swing2[k-1])
  end
  let k = k - 1
end
let gain1_db = gain1[0]
let gain2_db = gain2[0]
print gain1_db range1_v gain2_db range2_v
print swing1 gain1 swing2 gain2 > range_sweep.txt
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
