.subckt cmp supply vss clk inp inn q qb qd pd pdb

* POWER-DOWN
* Every device below the header sits on vdd, the switched rail, with its n-well, so in power-down
* only the header leaks. vdd is clamped to vss there rather than left to float, and clk, inp and inn
* are at vss as well, so every inside node, the dynamic register included, is held at vss. pdb is
* not used inside.
XHD1 vdd pd supply supply sky130_fd_pr__pfet_01v8_hvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ W=200 in all, about 20 nA off at ff_hot
XHD2 vdd pd supply supply sky130_fd_pr__pfet_01v8_hvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XHD3 vdd pd supply supply sky130_fd_pr__pfet_01v8_hvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XHD4 vdd pd supply supply sky130_fd_pr__pfet_01v8_hvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XHC vdd pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The rail has no decoupling of its own. 7 pF of MIM would gain 4 ps on q at ss_cold and draw
* 14 pC from vdd at each release.
* q and qb are parked low, both DAC switches off, until the rail is up.
XPQ q pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQB qb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRONGARM
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, fast turn-on
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair, inputs near 0.81 V
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair, inputs near 0.81 V
XM3 sn sp xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nmos, regeneration speed
XM4 sp sn xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nmos, regeneration speed
XM5 sn sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pmos
XM6 sp sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pmos
XM7 sn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XM8 sp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, clears pair drains
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, clears pair drains

* OUTPUT BUFFERS
* Each StrongArm output sees the same inverter load in every state, so the SR
* latch cannot give the comparator a memory of the last decision.
XM49 bn sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM50 bn sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM51 bp sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM52 bp sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM53 rn bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM54 rn bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM55 rp bp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM56 rp bp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
XM11 srq rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 srq srqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 srq rn nsq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice unit
XM14 nsq srqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 srqb rp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 srqb srq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 srqb rp nsqb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 nsqb srq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RETIMING DELAY
* The delay is a poly RC rather than a starved inverter, because R and the MIM
* cap each move about 10% over the corners where transistor delays move 2x.
XM19 dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 dn clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1 dn dr1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ 4 x 25 kOhm into 60 fF, about 6 ns to the trip point
XR2 dr1 dr2 vss sky130_fd_pr__res_high_po_0p69 L=52
XR3 dr2 dr3 vss sky130_fd_pr__res_high_po_0p69 L=52
XR4 dr3 dd vss sky130_fd_pr__res_high_po_0p69 L=52
XC1 dd vss sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XM21 de dd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel keeps the slow ramp's crossing sharp
XM22 de dd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 clkdb de vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 clkdb de vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM25 clkd clkdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives six gates
XM26 clkd clkdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM27 clkdb2 clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM28 clkdb2 clkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RETIMING REGISTER
* An edge-triggered register, not a latch, because the SR latch can move while the StrongArm
* precharges, and a latch open into the precharge would pass that to the DACs. q changes only at
* the rising edge of the delayed clock, a fixed time after clk. Both stages are dynamic: each holds
* its node for half a clock only, and a keeper's second stable state let the simulator flip the
* stored bit as the clock edge passed.
* There is one register for each side of the SR latch, so lq and lqb change together and q and qb
* are the same number of stages from the clock.
XM29 m1 clkdb2 srq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master, open while clkd is low
XM30 m1 clkd srq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 m1b m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM32 m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 lqb clkd m1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, open while clkd is high
XM38 lqb clkdb2 m1b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 m2 clkdb2 srqb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 m2 clkd srqb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 m2b m2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 m2b m2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 lq clkd m2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 lq clkdb2 m2b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
* q and qb each drive two DAC switch gates (DAC1 W=2, DAC2 W=1), 50 fF of wire and their own
* feedback buffer. Each output is a NAND of its own pre-driver and the delayed copy of the
* other output, so an output falls only after the other has risen through two gates. One switch
* of each DAC pair then stays on through every change, and the shared tail does not float.
XMO1 bq lq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 bq lq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 q bq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise into 60 fF
XMO4 q qbf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds q up until qb is up
XMO5 q qbf nq vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO6 nq bq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO7 bqb lqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO8 bqb lqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO9 qb bqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise into 60 fF
XMO10 qb qf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds qb up until q is up
XMO11 qb qf nqb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO12 nqb bqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FEEDBACK BUFFERS
XMF1 qn q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 qn q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3 qf qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF4 qf qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF5 qbn qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 qbn qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF7 qbf qbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF8 qbf qbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEQUENCER TAP
* qd is two inverters from q, apart from the feedback buffers, and qb carries the same pair as a
* dummy. With the tap on qn, the flop's 22 fF on qd and none on its dummy changed qn's and qbn's
* Miller load, so q fell 3 ps after qb at ss_cold.
XMT1 qdn q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 qdn q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3 qd qdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF of wire and a flop pin
XMT4 qd qdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 qbdn qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 qbdn qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT7 qbd qbdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 qbd qbdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmp
