"""Block runs that size the real-number model at one corner, its parameter file, and model runs."""

import math
import os
import re
import shutil
import subprocess
import time

import numpy as np

from analysis.bitstream import CLOCK_PERIOD, RecordError
from analysis.dac_edge import DACS, edge_fractions

MAX_NGSPICE = 3
BAND_HZ = 20e3
MODEL_SOURCES = ("model/baudwake_tb.sv", "model/baudwake.sv", "rtl/seq.sv")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")


class ModelError(RecordError):
    """A block run or model run that failed, or a figure that it did not print."""


# BLOCK RUNS
# Every deck includes the corner's header and netlist, so int1 is the extracted layout where it is
# drawn, and biases its blocks from the bias block as the chip does.

COMMON = """.include {header}
.include {netlist}
.include {root}/blocks/int2.spice
"""

LOOP_DECK = """baudwake model parameters: loop gain, R, C, swing and DAC currents of both integrators
""" + COMMON + """
* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vmid mid 0 {half}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS
Xbias vdd 0 pd pdb ib1 ib2 iref1 iref2 vcm bias_ok bias
Cvcm vcm 0 10p

* FIRST INTEGRATOR WITH DC SERVO
* Each servo holds outp - outn at minus its target through a 1e9 s filter, limited to 0.3 V, so
* it sets the operating point and is absent from every AC result.
Vinp1 inp1z mid 0.4 ac 0
Vinn1 inn1z mid -0.4 ac 0 180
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
Vt1p g1p sum1p dc 0 ac 0
Vt1n g1n sum1n dc 0 ac 0 180
It1p 0 g1p dc 0 ac 0
It1n 0 g1n dc 0 ac 0 180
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
Cw1p out1p 0 60f
Cw1n out1n 0 60f

* SECOND INTEGRATOR WITH DC SERVO
Vinp2 inp2z mid 0.15 ac 0
Vinn2 inn2z mid -0.15 ac 0 180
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
Vt2p g2p sum2p dc 0 ac 0
Vt2n g2n sum2n dc 0 ac 0 180
It2p 0 g2p dc 0 ac 0
It2n 0 g2n dc 0 ac 0 180
Cg2p g2p 0 20f
Cg2n g2n 0 20f
Xcmp vdd 0 0 out2p out2n cq cqb cqd pd pdb cmp
Cw2p out2p 0 40f
Cw2n out2n 0 40f

* The servos hold every integrator node near vcm, so the DC solution starts there. With a restart
* latch in the bias, the solver's own stepping settled on a railed first integrator at ff_hot.
.nodeset v(out1p)={half} v(out1n)={half} v(sum1p)={half} v(sum1n)={half}
.nodeset v(out2p)={half} v(out2n)={half} v(sum2p)={half} v(sum2n)={half}

.control
set num_threads=1

* R AND DAC CURRENTS, Q HIGH THEN LOW
op
let ip1 = (v(inps1) - v(inp1))/200
let in1 = (v(inns1) - v(inn1))/200
let ip2 = (v(inps2) - v(inp2))/200
let in2 = (v(inns2) - v(inn2))/200
let r1_high = ((v(inp1) - v(sum1p))/ip1 + (v(inn1) - v(sum1n))/in1)/2
let r2_high = ((v(inp2) - v(sum2p))/ip2 + (v(inn2) - v(sum2n))/in2)/2
let i1_q1 = (ip1 - in1)/2
let i2_q1 = (ip2 - in2)/2
let servo1_high = v(servo1)
let servo2_high = v(servo2)
echo "i1_q1 = $&i1_q1"
echo "i2_q1 = $&i2_q1"
echo "r1_q1 = $&r1_high"
echo "r2_q1 = $&r2_high"
echo "servo1_q1 = $&servo1_high"
echo "servo2_q1 = $&servo2_high"
alter Vq dc = 0
alter Vqb dc = {vdd}
alter Vinp1 dc = -0.4
alter Vinn1 dc = 0.4
alter Vinp2 dc = -0.15
alter Vinn2 dc = 0.15
op
let ip1 = (v(inps1) - v(inp1))/200
let in1 = (v(inns1) - v(inn1))/200
let ip2 = (v(inps2) - v(inp2))/200
let in2 = (v(inns2) - v(inn2))/200
let r1_low = ((v(inp1) - v(sum1p))/ip1 + (v(inn1) - v(sum1n))/in1)/2
let r2_low = ((v(inp2) - v(sum2p))/ip2 + (v(inn2) - v(sum2n))/in2)/2
let i1_q0 = (in1 - ip1)/2
let i2_q0 = (in2 - ip2)/2
let servo1_low = v(servo1)
let servo2_low = v(servo2)
echo "i1_q0 = $&i1_q0"
echo "i2_q0 = $&i2_q0"
echo "r1_q0 = $&r1_low"
echo "r2_q0 = $&r2_low"
echo "servo1_q0 = $&servo1_low"
echo "servo2_q0 = $&servo2_low"
alter Vq dc = {vdd}
alter Vqb dc = 0
alter Vinp1 dc = 0.4
alter Vinn1 dc = -0.4
alter Vinp2 dc = 0.15
alter Vinn2 dc = -0.15

* INTEGRATING CAPACITORS
* The input current at 10 kHz over the voltage across C, read on each side, so the OTA's
* finite gain does not enter.
alter @Vinp1[acmag] = 0.5
alter @Vinn1[acmag] = 0.5
alter @Vinp2[acmag] = 0.5
alter @Vinn2[acmag] = 0.5
ac lin 1 10k 10k
let c1 = imag(((v(inps1) - v(inp1)) - (v(inns1) - v(inn1)))/200/((v(sum1p) - v(out1n)) - (v(sum1n) - v(out1p))))/(2*pi*10k)
let c2 = imag(((v(inps2) - v(inp2)) - (v(inns2) - v(inn2)))/200/((v(sum2p) - v(out2n)) - (v(sum2n) - v(out2p))))/(2*pi*10k)
echo "c1 = $&c1"
echo "c2 = $&c2"
alter @Vinp1[acmag] = 0
alter @Vinn1[acmag] = 0
alter @Vinp2[acmag] = 0
alter @Vinn2[acmag] = 0
{tian1}
{tian2}
{sweep}.endc
.end
"""

# Output range: the servo targets step by 0.1 V, and each point prints its swing and loaded gain.
SWEEP_POINTS = 17
SWEEP_STEP = 0.1
SWEEP_HEAD = """* OUTPUT RANGE WHERE THE LOADED GAIN FALLS 6 DB
alter @Vt1p[acmag] = 1
alter @Vt1n[acmag] = 1
alter @Vt2p[acmag] = 1
alter @Vt2n[acmag] = 1
"""
SWEEP_POINT = """alter Vtarget1 dc = {target}
alter Vtarget2 dc = {target}
op
let swing = v(out1p) - v(out1n)
echo "sweep1_swing_{k} = $&swing"
let swing = v(out2p) - v(out2n)
echo "sweep2_swing_{k} = $&swing"
ac lin 1 10 10
let gain = db((v(out1p) - v(out1n))/(v(g1p) - v(g1n)))
echo "sweep1_gain_{k} = $&gain"
let gain = db((v(out2p) - v(out2n))/(v(g2p) - v(g2n)))
echo "sweep2_gain_{k} = $&gain"
"""

# Tian's loop-gain probe in one integrator: voltage then current injection at the join of g and sum.
TIAN = """* LOOP GAIN OF INTEGRATOR {n}
alter @Vt{n}p[acmag] = 1
alter @Vt{n}n[acmag] = 1
ac dec 40 10 2e9
let tv = -(v(sum{n}p) - v(sum{n}n))/(v(g{n}p) - v(g{n}n))
let gain = mag((v(out{n}p)[0] - v(out{n}n)[0])/(v(g{n}p)[0] - v(g{n}n)[0]))
echo "gain{n} = $&gain"
set voltage_plot = $curplot
alter @Vt{n}p[acmag] = 0
alter @Vt{n}n[acmag] = 0
alter @It{n}p[acmag] = 1
alter @It{n}n[acmag] = 1
ac dec 40 10 2e9
let ireturn = i(Vt{n}p) - i(Vt{n}n)
let ti = ireturn/(2 - ireturn)
let tv = {{$voltage_plot}}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let f = real(frequency)
let k = length(f) - 2
while loop_db[k] < 0 and k > 0
  let k = k - 1
end
if loop_db[k] < 0
  echo "loop {n}: the loop gain stays under 0 dB over the whole sweep, so no crossover is read"
else
  let share = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let ugf = exp(ln(f[k]) + share*(ln(f[k+1]) - ln(f[k])))
  echo "ugf{n} = $&ugf"
end
alter @It{n}p[acmag] = 0
alter @It{n}n[acmag] = 0
"""

NOISE_DECK = """baudwake model parameters: input-referred noise of integrator {n}
""" + COMMON + """
* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vmid mid 0 {half}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0

* INPUT WITH DC SERVO
* The servo sets the operating point through a 1e9 s filter and is absent from the noise
* transfer. Vsignal is the input reference of the noise analysis.
Vinp inp0 mid {offset}
Vinn inn0 mid -{offset}
Einp inps inp0 servo 0 0.5
Einn inns inn0 servo 0 -0.5
Vsignal inpx inps dc 0 ac 1
Rsp inpx inp 200
Rsn inns inn 200
Esense sense 0 outp outn 1
Rfilter sense filter 1G
Cfilter filter 0 1
Bservo servo 0 V=-0.3*tanh(300*v(filter))

* BIAS AND BLOCKS
* The bias block is the reference of the DACs and the OTAs, so its noise is counted.
Xbias vdd 0 pd pdb ib1 ib2 iref1 iref2 vcm bias_ok bias
{blocks}

.control
set num_threads=1

* KLU returns wrong noise, so the sparse solver is forced here
option sparse
noise v(outp, outn) Vsignal dec 10 1 20k 1
setplot noise1
let density = inoise_spectrum
wrdata noise.txt density
setplot noise2
let total = inoise_total
echo "noise_total = $&total"
.endc
.end
"""

NOISE_BLOCKS = {
    1: """Xdut vdd 0 pd pdb rst ib1 iref1 q qb vcm inp inn sump sumn sump sumn outp outn int1
XLIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdac2 vdd 0 pd pdb iref2 q qb mid mid dac2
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
Cwp outp 0 60f
Cwn outn 0 60f""",
    # The first integrator is held in reset with its inputs at mid, so it loads the bias as on
    # the chip and adds no noise of its own at the second integrator's input.
    2: """Xdut vdd 0 pd pdb rst ib2 iref2 q qb vcm inp inn sump sumn sump sumn outp outn int2
Vrst1 rst1 0 {vdd}
Xint1 vdd 0 pd pdb rst1 ib1 iref1 q qb vcm mid mid sum1p sum1n sum1p sum1n v1p v1n int1
Xcmp vdd 0 0 outp outn cq cqb cqd pd pdb cmp
Cwp outp 0 40f
Cwn outn 0 40f""",
}

WAKE_DECK = """baudwake model parameters: wake-up of the bias, the OTAs and DAC1's gate filter
""" + COMMON + """
* SUPPLIES AND CONTROL
* pd falls at 1 us and rst at the count where the sequencer releases the integrators.
Vdd vdd 0 {vdd}
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpdb pdb_s 0 pwl(0 0 1u 0 1.001u {vdd})
Rpd pd_s pd 50
Rpdb pdb_s pdb 50
Vrst rst_s 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst_end} 0)
Rrst rst_s rst 50
Vq q_s 0 {vdd}
Vqb qb_s 0 0
Rq q_s q 50
Rqb qb_s qb 50
Vclk clk_s 0 0
Rclk clk_s clk 50

* DRIVER WITH SERVO
* The in-amp follows vcm through 10 pF and 200 Ohm a side. Once the integrators run, a bench
* servo of gain 10 drives -10*v1 in, so the input current carries DAC1's current.
Cvcm vcm 0 10p
Bdrvp drvp 0 V = v(vcm) - 5*(v(v1p) - v(v1n))
Bdrvn drvn 0 V = v(vcm) + 5*(v(v1p) - v(v1n))
Rsrcp drvp inp 200
Rsrcn drvn inn 200

* BLOCKS AS ON THE CHIP
Xbias vdd 0 pd pdb ib1 ib2 iref1 iref2 vcm bias_ok bias
Xint1 vdd 0 pd pdb rst ib1 iref1 q qb vcm inp inn sum1p sum1n sum1p sum1n v1p v1n int1
Xint2 vdd 0 pd pdb rst ib2 iref2 q qb vcm v1p v1n sum2p sum2n sum2p sum2n v2p v2n int2
Xcmp vdd 0 clk v2p v2n cq cqb cqd pd pdb cmp

.control
set num_threads=1
option method=gear
save v(bias_ok) v(v1p) v(v1n) v(v2p) v(v2n) v(vcm) v(drvp) v(drvn) v(inp) v(inn) v({filter_on})
tran 5n {stop} 0 20n
let half = {half}
meas tran t_ok when v(bias_ok)=$&half rise=1 from=1u
meas tran t_open when v({filter_on})=$&half rise=1 from=1u
let cm1 = (v(v1p) + v(v1n))/2
let cm2 = (v(v2p) + v(v2n))/2
meas tran cm1_end avg cm1 from={settled} to={t_rst}
meas tran cm2_end avg cm2 from={settled} to={t_rst}
let early = time lt {t_rst}
let late1 = vecmax(early*time*(abs(cm1 - cm1_end) gt {ota_band}))
let late2 = vecmax(early*time*(abs(cm2 - cm2_end) gt {ota_band}))
let t_settle = late1
if late2 > late1
  let t_settle = late2
end
let dac1 = ((v(drvp) - v(inp)) - (v(drvn) - v(inn)))/400
meas tran i1_run avg dac1 from={run_start} to={stop}
let t_bias_ok = t_ok - 1.0005u
let t_release = t_open - 1.0005u
let t_ota = t_settle - 1.0005u
echo "t_bias_ok = $&t_bias_ok"
echo "t_release = $&t_release"
echo "t_ota = $&t_ota"
echo "i1_run = $&i1_run"
.endc
.end
"""
# DAC1's gate filter in small signal with the timer run out, so the bypass is open in the operating
# point and ng is held by its DC path alone. A current at iref moves the reference and ng follows
# through the filter, whose -3 dB point gives the time constant of the release step's decay.
# The sweep runs to 1 GHz, so that a filter that is bypassed (ng tied to the reference diode, with a
# corner near the diode's 1/gm against ng's capacitance) still gives its corner and a short time
# constant rather than no figure.
TAU_DECK = """baudwake model parameters: DAC1's gate-filter time constant
""" + COMMON + """
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrst rst 0 {vdd}
Vq q 0 {vdd}
Vqb qb 0 0
Cvcm vcm 0 10p
Rinp vcm inp 200
Rinn vcm inn 200
Xbias vdd 0 pd pdb ib1 ib2 iref1 iref2 vcm bias_ok bias
Xint1 vdd 0 pd pdb rst ib1 iref1 q qb vcm inp inn sum1p sum1n sum1p sum1n v1p v1n int1
Xint2 vdd 0 pd pdb rst ib2 iref2 q qb vcm v1p v1n sum2p sum2n sum2p sum2n v2p v2n int2
Iac 0 iref1 dc 0 ac 1n

.control
set num_threads=1
op
let open = v({filter_on}) gt {half}
ac dec 40 0.01 1g
let h = abs(v({ng})/v(iref1))
let h3 = h[0]/sqrt(2)
meas ac fc when h=h3 fall=1
let dac1_tau = 1/(2*pi*fc)
let dac1_bypass_open = op1.open
echo "dac1_tau = $&dac1_tau"
echo "dac1_bypass_open = $&dac1_bypass_open"
.endc
.end
"""


# The sequencer releases the integrators 61 clocks after en (the model's testbench prints the
# first decision one clock later), and the run goes on 10 us past that.
RELEASE_CLOCKS = 61
WAKE_AFTER_RELEASE = 10e-6


# The comparator in a bench servo: each decision moves the input 0.1 mV against itself, so the
# input dithers around the trip point and its mean over the last clocks is the offset.
CMP_DECK = """baudwake model parameters: comparator delay and offset
""" + COMMON + """
Vdd vdd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clk_s clk 50

* SERVO
* The step current charges 1 pF by 0.1 mV a clock, against the sign of the last decision.
Vcm cm 0 {half}
Cacc acc 0 1p
.ic v(acc)=0.8m
Bacc 0 acc I = -0.512n*(v(q) - v(qb))/{vdd}
Binp inp_s cm V = v(acc)/2
Binn inn_s cm V = -v(acc)/2
Rinp inp_s inp 2k
Rinn inn_s inn 2k
XDUT vdd 0 clk inp inn q qb qd 0 vdd cmp

* TOP-LEVEL LOADS
Cwq q 0 50f
Cwqb qb 0 50f
XLQ1 0 q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ2 0 q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQB1 0 qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQB2 0 qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwqd qd 0 20f
Cpin_qd qd 0 1.973f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(inp) v(inn)
tran 5p {stop} 0 20p
wrdata cmp.txt v(clk) v(q) v(inp) v(inn)
.endc
.end
"""
CMP_CLOCKS = 20
CMP_AVERAGED = 12


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ModelError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in needed}


def dac1_node(netlist, name):
    """A net of DAC1 inside int1: a flat net of the extracted layout, or the schematic's."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the netlist {netlist}: {error}") from error
    if re.search(rf"\bxdac_{name}\b", text):
        return f"xint1.xdac_{name}"
    if re.search(r"^\s*\.subckt\s+dac1\b", text, re.MULTILINE | re.IGNORECASE):
        return f"xint1.xdac.{name}"
    raise ModelError(f"{netlist} has neither an extracted int1 with xdac_{name} nor a dac1 subcircuit")


def filter_node(netlist):
    """DAC1's bypass control inside int1."""
    return dac1_node(netlist, "filter_on")


def decks(env, edge=True):
    vdd = float(env["SIGNOFF_VDD"])
    values = dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=os.getcwd(),
                  vdd=f"{vdd:.6g}", half=f"{vdd / 2:.6g}")
    tian = {f"tian{n}": TIAN.format(n=n) for n in (1, 2)}
    t_rst = 1e-6 + RELEASE_CLOCKS * CLOCK_PERIOD
    sweep = SWEEP_HEAD + "".join(SWEEP_POINT.format(k=k, target=f"{-SWEEP_STEP * k:.3f}") for k in range(SWEEP_POINTS))
    texts = {
        "loop": LOOP_DECK.format(**values, **tian, sweep=sweep),
        "noise1": NOISE_DECK.format(**values, n=1, offset=0.4, blocks=NOISE_BLOCKS[1]),
        "noise2": NOISE_DECK.format(**values, n=2, offset=0.15, blocks=NOISE_BLOCKS[2].format(**values)),
        "wake": WAKE_DECK.format(**values, filter_on=filter_node(env["SIGNOFF_NETLIST"]), ota_band=0.005,
                                 t_rst=f"{t_rst:.6g}", t_rst_end=f"{t_rst + 1e-9:.6g}", settled=f"{t_rst - 2e-6:.6g}",
                                 run_start=f"{t_rst + WAKE_AFTER_RELEASE / 2:.6g}",
                                 stop=f"{t_rst + WAKE_AFTER_RELEASE:.6g}"),
        "cmp": CMP_DECK.format(**values, stop=f"{20e-9 + CMP_CLOCKS * CLOCK_PERIOD + 10e-9:.6g}"),
        "tau": TAU_DECK.format(**values, filter_on=filter_node(env["SIGNOFF_NETLIST"]),
                               ng=dac1_node(env["SIGNOFF_NETLIST"], "ng")),
    }
    if edge:
        texts["edge"] = edge_deck(values)
    return texts


EDGE_BENCH = "benches/dac_edge.sp"


def edge_deck(values):
    """The dac_edge bench with the corner's header and netlist after its title line."""
    path = os.path.join(values["root"], EDGE_BENCH)
    try:
        with open(path) as handle:
            title, body = handle.read().split("\n", 1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    # its CPU line is the bench's own; run_decks writes the run's CPU at the end of the log
    body = "\n".join(line for line in body.splitlines() if not line.strip().startswith("shell "))
    return title + "\n" + COMMON.format(**values) + body.replace("$ROOT", values["root"]) + "\n"


CPU_FIGURE = "ngspice_user_cpu_s"


def finish_ngspice(process, log, wait=True):
    """Wait for an ngspice run, write its user CPU at the end of its log, close the log, return its status.

    The CPU comes from the kernel's accounting of the finished child (wait4), so it holds whatever
    the run printed or however it ended. With wait false, a run still going returns None.
    """
    pid, status, usage = os.wait4(process.pid, 0 if wait else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    log.flush()
    # The log keeps the time of ngspice's last write, which the bench times take as the run's end.
    end = os.fstat(log.fileno()).st_mtime
    log.write(f"\n{CPU_FIGURE} = {usage.ru_utime:.2f}\n")
    log.close()
    os.utime(log.name, (end, end))
    return process.returncode


def run_decks(folder, texts, limit=MAX_NGSPICE):
    """Run each deck in its own sub-folder, at most `limit` ngspice at once; returns {name: folder}."""
    pending = list(texts.items())
    running, done, failed = [], {}, []
    while pending or running:
        while pending and len(running) < limit:
            name, text = pending.pop(0)
            path = os.path.join(folder, name)
            os.makedirs(path, exist_ok=True)
            with open(os.path.join(path, "run.sp"), "w") as handle:
                handle.write(text)
            log = open(os.path.join(path, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, path, process, log))
        # whichever run ends first frees its slot
        ended = None
        while ended is None:
            for index, (name, path, process, log) in enumerate(running):
                if finish_ngspice(process, log, wait=False) is not None:
                    ended = running.pop(index)
                    break
            else:
                time.sleep(0.2)
        name, path, process, _ = ended
        if process.returncode != 0:
            failed.append(f"{name}: ngspice exited {process.returncode} (see {path}/run.log)")
        done[name] = path
    if failed:
        raise ModelError("; ".join(failed))
    return done


# FIGURES

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The named "name = value" lines of an ngspice log; a missing, repeated or garbled one is an error."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE) and "warning" not in line.lower():
            raise ModelError(f"{path}: {line.strip()}")
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"{path}: {name} is not a number: {text!r}") from error
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {text}")
        if name in found:
            raise ModelError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no figure for {', '.join(missing)}")
    return found


def read_columns(path, columns):
    """A whitespace table of `columns` numbers a row, as ngspice's wrdata writes it."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: not a table of numbers") from error
    if table.ndim != 2 or table.shape[1] != columns or not np.isfinite(table).all():
        raise ModelError(f"{path}: expected {columns} finite numbers a row")
    return table


def fit_noise(frequency, density, low=1.0, high=BAND_HZ):
    """Fit S(f) = floor^2 + flicker^2/f + lorentz^2/(1 + (f/corner)^2) to a .noise density over [low, high].

    The fit starts at 1 Hz because DAC1's gate filter can put a corner of a few hertz in the density, which
    a fit from 10 Hz cannot place and pins at the grid floor with a large plateau.

    A least-squares fit in relative error on the power density, so every decade counts alike, with
    every term non-negative and the corner taken from a grid of 0.1 Hz to 10 kHz. Returns a dict of
    floor, flicker (at 1 Hz) and lorentz in V/rtHz, corner in Hz and the worst relative error of the
    fitted density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ModelError("noise fit needs frequency and density of one length")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 6:
        raise ModelError(f"noise fit needs at least 6 points in {low:g} to {high:g} Hz, got {inside.sum()}")
    if np.any(density[inside] <= 0) or not np.all(np.isfinite(density[inside])):
        raise ModelError("noise density must be positive and finite")
    f = frequency[inside]
    power = density[inside] ** 2
    best = None
    for corner in np.logspace(-1, 4, 101):
        basis = np.column_stack([np.ones_like(f), 1.0 / f, 1.0 / (1.0 + (f / corner) ** 2)])
        for terms in ((0, 1, 2), (0, 1), (0, 2), (0,), (1, 2), (1,), (2,)):
            weighted = basis[:, terms] / power[:, None]
            values, *_ = np.linalg.lstsq(weighted, np.ones_like(f), rcond=None)
            if np.any(values < 0):
                continue
            full = np.zeros(3)
            full[list(terms)] = values
            residual = float(np.sum((basis @ full / power - 1.0) ** 2))
            if best is None or residual < best[0]:
                best = (residual, full, corner)
    _, (white, flicker, lorentz), corner = best
    fitted = np.sqrt(white + flicker / f + lorentz / (1.0 + (f / corner) ** 2))
    return {"floor": math.sqrt(white), "flicker": math.sqrt(flicker), "lorentz": math.sqrt(lorentz),
            "corner": float(corner), "error": float(np.max(np.abs(fitted / density[inside] - 1.0)))}


def band_rms(frequency, density, low=10.0, high=BAND_HZ):
    """Root of the power density integrated over [low, high] (trapezoidal on the given points)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 2:
        raise ModelError(f"no noise points in {low:g} to {high:g} Hz")
    power = density[inside] ** 2
    return float(np.sqrt(np.sum(np.diff(frequency[inside]) * 0.5 * (power[1:] + power[:-1]))))


def gain_table(swings, gains_db):
    """(swing, loaded gain in dB) pairs of an output-range sweep, up to the first point that does not grow.

    The servo's first target is zero, so the first swing is the OTA's own output offset, taken as zero.
    """
    swings = np.abs(np.asarray(swings, dtype=float))
    gains_db = np.asarray(gains_db, dtype=float)
    if len(swings) < 2 or len(swings) != len(gains_db) or not np.all(np.isfinite(gains_db)):
        raise ModelError("a gain table needs a sweep of at least two finite points")
    table = [(0.0, float(gains_db[0]))]
    for swing, gain in zip(swings[1:], gains_db[1:]):
        if swing <= table[-1][0]:
            break
        table.append((float(swing), float(gain)))
    if len(table) < 2:
        raise ModelError(f"output swing does not grow along the sweep: {np.round(swings, 3).tolist()}")
    return table


def output_range(swings, gains_db, drop_db=6.0):
    """|Differential output| where the loaded gain first falls `drop_db` below its value at zero swing.

    A sweep that never falls that far gives its last swing, which understates the range.
    """
    swings = np.abs(np.asarray(swings, dtype=float))
    gains_db = np.asarray(gains_db, dtype=float)
    if len(swings) < 2 or len(swings) != len(gains_db):
        raise ModelError("output range needs a sweep of at least two points")
    if np.any(np.diff(swings) <= 0):
        raise ModelError(f"output swing does not grow along the sweep: {np.round(swings, 3).tolist()}")
    level = gains_db[0] - drop_db
    below = np.nonzero(gains_db < level)[0]
    if below.size == 0:
        return float(swings[-1])
    k = int(below[0])
    share = (gains_db[k - 1] - level) / (gains_db[k - 1] - gains_db[k])
    return float(swings[k - 1] + share * (swings[k] - swings[k - 1]))


def comparator(path):
    """Delay from clk to q (mean of the decisions) and the offset (mean input) from the servo run."""
    table = read_columns(path, 8)
    time, clk, q, inp, inn = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    vdd = float(np.max(clk))
    if vdd <= 0.5:
        raise ModelError(f"{path}: the clock never rose")
    half = vdd / 2
    edges = 20.5e-9 + CLOCK_PERIOD * np.arange(CMP_CLOCKS)
    delays, inputs = [], []
    for edge in edges[-CMP_AVERAGED:]:
        inputs.append(np.interp(edge, time, inp - inn))
        window = (time > edge) & (time < edge + CLOCK_PERIOD / 2)
        level = q[window] > half
        before = np.interp(edge, time, q) > half
        change = np.nonzero(level != before)[0]
        if change.size:
            index = np.nonzero(window)[0][change[0]]
            t0, t1, v0, v1 = time[index - 1], time[index], q[index - 1], q[index]
            delays.append(t0 + (half - v0) * (t1 - t0) / (v1 - v0) - edge)
    if len(delays) < CMP_AVERAGED // 3:
        raise ModelError(f"{path}: q changed in only {len(delays)} of the last {CMP_AVERAGED} clocks")
    return float(np.mean(delays)), float(np.mean(inputs))


# PARAMETERS

def parameters(folders, vdd):
    """The model's parameters (SI) from the block runs' logs and records at supply `vdd`."""
    loop = read_figures(os.path.join(folders["loop"], "run.log"),
                        ["i1_q1", "i2_q1", "r1_q1", "r2_q1", "i1_q0", "i2_q0", "r1_q0", "r2_q0",
                         "servo1_q1", "servo2_q1", "servo1_q0", "servo2_q0",
                         "c1", "c2", "gain1", "gain2", "ugf1", "ugf2"]
                        + [f"sweep{n}_{kind}_{k}" for n in (1, 2) for kind in ("swing", "gain")
                           for k in range(SWEEP_POINTS)])
    for name in ("servo1_q1", "servo2_q1", "servo1_q0", "servo2_q0"):
        if abs(loop[name]) > 0.29:
            raise ModelError(f"loop run: {name} = {loop[name]:.3f} V, the DC servo ran out of range")
    wake = read_figures(os.path.join(folders["wake"], "run.log"), ["t_bias_ok", "t_release", "t_ota", "i1_run"])
    tau = read_figures(os.path.join(folders["tau"], "run.log"), ["dac1_tau", "dac1_bypass_open"])
    if tau["dac1_bypass_open"] != 1:
        raise ModelError("tau run: DAC1's bypass is still closed in the operating point, so ng's filter was not read")
    params = {
        "r1": (loop["r1_q1"] + loop["r1_q0"]) / 2,
        "c1": loop["c1"],
        "r2": (loop["r2_q1"] + loop["r2_q0"]) / 2,
        "c2": loop["c2"],
        "i1_q1": loop["i1_q1"],
        "i1_q0": loop["i1_q0"],
        "i2_q1": loop["i2_q1"],
        "i2_q0": loop["i2_q0"],
        "gain1": loop["gain1"],
        "gain2": loop["gain2"],
        "ugf1": loop["ugf1"],
        "ugf2": loop["ugf2"],
        "swing1": output_range([loop[f"sweep1_swing_{k}"] for k in range(SWEEP_POINTS)],
                               [loop[f"sweep1_gain_{k}"] for k in range(SWEEP_POINTS)]),
        "swing2": output_range([loop[f"sweep2_swing_{k}"] for k in range(SWEEP_POINTS)],
                               [loop[f"sweep2_gain_{k}"] for k in range(SWEEP_POINTS)]),
        "t_bias_ok": wake["t_bias_ok"],
        "t_ota": max(wake["t_ota"], 0.0),
        "t_release": wake["t_release"],
        "dac1_step": wake["i1_run"] / loop["i1_q1"] - 1.0,
        "dac1_tau": tau["dac1_tau"],
    }
    for n in (1, 2):
        params[f"gain{n}_table"] = gain_table([loop[f"sweep{n}_swing_{k}"] for k in range(SWEEP_POINTS)],
                                              [loop[f"sweep{n}_gain_{k}"] for k in range(SWEEP_POINTS)])
    params["t_cmp"], params["vos_cmp"] = comparator(os.path.join(folders["cmp"], "cmp.txt"))

    if "edge" in folders:
        edges = edge_fractions(folders["edge"], vdd)
        for dac in DACS:
            for kind in ("rise", "fall"):
                params[f"{dac}_edge_{kind}"] = edges[dac][f"model_{kind}"]
            params[f"{dac}_edge_change"] = edges[dac]["change"]
            params[f"{dac}_edge_change_error"] = edges[dac]["change_error"]
    else:
        params.update({f"{dac}_edge_{kind}": 0.0 for dac in DACS for kind in ("rise", "fall")})
    for n in (1, 2):
        table = read_columns(os.path.join(folders[f"noise{n}"], "noise.txt"), 2)
        fit = fit_noise(table[:, 0], table[:, 1])
        for name in ("floor", "flicker", "lorentz", "corner"):
            params[f"noise{n}_{name}"] = fit[name]
        params[f"noise{n}_fit_error"] = fit["error"]
        # from 100 Hz, since the spectrum counts no noise in the record's lowest bins
        params[f"noise{n}_band"] = band_rms(table[:, 0], table[:, 1], low=100.0)
        fitted = np.sqrt(fit["floor"] ** 2 + fit["flicker"] ** 2 / table[:, 0]
                         + fit["lorentz"] ** 2 / (1.0 + (table[:, 0] / fit["corner"]) ** 2))
        params[f"noise{n}_fit_band"] = band_rms(table[:, 0], fitted, low=100.0)
    for name in ("r1", "c1", "r2", "c2", "i1_q1", "i1_q0", "i2_q1", "i2_q0", "gain1", "gain2", "ugf1", "ugf2",
                 "swing1", "swing2", "t_bias_ok", "t_release", "t_cmp", "dac1_tau"):
        if not params[name] > 0:
            raise ModelError(f"block runs gave {name} = {params[name]:.4g}, which must be positive")
    return params


MODEL_NAMES = ("r1", "c1", "r2", "c2", "i1_q1", "i1_q0", "i2_q1", "i2_q0", "gain1", "gain2", "ugf1", "ugf2",
               "swing1", "swing2", "t_cmp", "vos_cmp", "t_bias_ok", "t_ota", "t_release", "dac1_step", "dac1_tau",
               "dac1_edge_rise", "dac1_edge_fall", "dac2_edge_rise", "dac2_edge_fall",
               "noise1_floor", "noise1_flicker", "noise1_lorentz", "noise1_corner",
               "noise2_floor", "noise2_flicker", "noise2_lorentz", "noise2_corner")

NOISE_AMPLITUDES = ("noise1_floor", "noise1_flicker", "noise1_lorentz", "noise2_floor", "noise2_flicker",
                    "noise2_lorentz")


def full_scale(params):
    """The corner's own differential full scale, 2*I1*R1, with I1 the mean of both DAC states."""
    return (params["i1_q1"] + params["i1_q0"]) * params["r1"]


def write_parameters(path, params, source):
    with open(path, "w") as handle:
        handle.write(f"# baudwake model parameters, SI units, from {source}\n")
        handle.write("# noise is an estimate from .noise, input-referred: "
                     "floor^2 + flicker^2/f + lorentz^2/(1 + (f/corner)^2)\n")
        for name in MODEL_NAMES:
            handle.write(f"{name} {params[name]:.9g}\n")
        for n in (1, 2):
            for index, (swing, gain) in enumerate(params.get(f"gain{n}_table", ())):
                handle.write(f"gain{n}_swing_{index} {swing:.9g}\ngain{n}_db_{index} {gain:.9g}\n")


def read_parameters(path):
    """The model's parameter file: `name value` lines in SI units, # comments."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            name, value = fields
            params[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line.strip()[:60]!r}") from error
    if not params:
        raise ModelError(f"{path}: no parameters")
    return params


def block_runs(env, folder=None, limit=MAX_NGSPICE, edge=True):
    """Run the block decks in `folder` (default $SIGNOFF_DIR/blocks) and return the parameters.

    Without the edge run the DACs' edge charges are zero.
    """
    folder = folder or os.path.join(env["SIGNOFF_DIR"], "blocks")
    os.makedirs(folder, exist_ok=True)
    return parameters(run_decks(folder, decks(env, edge), limit), float(env["SIGNOFF_VDD"]))


# MODEL RUNS

def compile_model(folder):
    """Compile the model with its testbench, the sequencer and the kit's cell models, once a folder."""
    target = os.path.join(folder, "model.vvp")
    if os.path.exists(target):
        return target
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    cells = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    sources = list(MODEL_SOURCES) + [os.path.join(cells, name) for name in CELL_MODELS]
    for source in sources:
        if not os.path.isfile(source):
            raise ModelError(f"missing model source {source}")
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on the PATH")
    # FUNCTIONAL picks the cell models without timing checks; UNIT_DELAY is left empty so the
    # comparator clock gate adds no delay of its own.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", target] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return target


def run_model(folder, params_path, name, clocks, seed=1, vin=0.0, amplitude=0.0, tone=0.0, t_en=1e-6):
    """Run the model and return (bits after ready as an int array, the testbench's figures)."""
    binary = compile_model(folder)
    bits_path = os.path.join(folder, f"{name}.bits")
    command = ["vvp", "-n", binary, f"+params={params_path}", f"+seed={seed}", f"+clocks={clocks}",
               f"+vin={vin:.12g}", f"+amplitude={amplitude:.12g}", f"+tone={tone:.12g}", f"+t_en={t_en:.12g}",
               f"+bits={bits_path}"]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"model run {name} failed: {result.stdout.strip()[-1000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    try:
        with open(bits_path) as handle:
            bits = np.array([int(line) for line in handle.read().split()])
    except (OSError, ValueError) as error:
        raise ModelError(f"model run {name}: unreadable bits in {bits_path}: {error}") from error
    if len(bits) != clocks or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"model run {name}: {len(bits)} bits in {bits_path}, expected {clocks} of 0 or 1")
    return bits, figures
