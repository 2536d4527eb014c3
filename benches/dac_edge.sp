dac_edge: DAC1 and DAC2 charge at each bit change, driven by the comparator's q and qb

.param t_clk=25.02u t_period=195.3125n
Vdd vdd 0 {vdd}

* POWER-DOWN
* pd falls at 1 us; DAC1's bypass opens by 16.2 us at every corner, before the first clock.
Vpd pd_s 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vpdb pdb_s 0 PWL(0 0 1u 0 1.001u {vdd})
Rpd pd_s pd 50
Rpdb pdb_s pdb 50

* BIAS
* The OTAs' bias inputs are their diodes, as in ota1 and ota2.
Xbias vdd 0 pd pdb ib1 ib2 idac1 idac2 vcm bias_ok bias
XMB1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK
Vclk clk_s 0 PULSE(0 {vdd} {t_clk} 1n 1n {t_period/2-1n} {t_period})
Rclk clk_s clk 50
.include $ROOT/benches/edge_steps.spice

* DECISION STEPS
* The pulses below are connected to nothing and put a breakpoint every 25 ps over the first 2.4 ns
* of every rising clock edge. With the steps of 0.1 ns that the edge steps allow there, the StrongArm
* regenerated to the wrong side in 12 of 256 clocks with 30 mV at its inputs.
Vdec0 dec0 0 PULSE(0 1 {t_clk+0p} 25p 25p 25p {t_period})
Rdec0 dec0 0 1meg
Vdec1 dec1 0 PULSE(0 1 {t_clk+100p} 25p 25p 25p {t_period})
Rdec1 dec1 0 1meg
Vdec2 dec2 0 PULSE(0 1 {t_clk+200p} 25p 25p 25p {t_period})
Rdec2 dec2 0 1meg
Vdec3 dec3 0 PULSE(0 1 {t_clk+300p} 25p 25p 25p {t_period})
Rdec3 dec3 0 1meg
Vdec4 dec4 0 PULSE(0 1 {t_clk+400p} 25p 25p 25p {t_period})
Rdec4 dec4 0 1meg
Vdec5 dec5 0 PULSE(0 1 {t_clk+500p} 25p 25p 25p {t_period})
Rdec5 dec5 0 1meg
Vdec6 dec6 0 PULSE(0 1 {t_clk+600p} 25p 25p 25p {t_period})
Rdec6 dec6 0 1meg
Vdec7 dec7 0 PULSE(0 1 {t_clk+700p} 25p 25p 25p {t_period})
Rdec7 dec7 0 1meg
Vdec8 dec8 0 PULSE(0 1 {t_clk+800p} 25p 25p 25p {t_period})
Rdec8 dec8 0 1meg
Vdec9 dec9 0 PULSE(0 1 {t_clk+900p} 25p 25p 25p {t_period})
Rdec9 dec9 0 1meg
Vdec10 dec10 0 PULSE(0 1 {t_clk+1000p} 25p 25p 25p {t_period})
Rdec10 dec10 0 1meg
Vdec11 dec11 0 PULSE(0 1 {t_clk+1100p} 25p 25p 25p {t_period})
Rdec11 dec11 0 1meg
Vdec12 dec12 0 PULSE(0 1 {t_clk+1200p} 25p 25p 25p {t_period})
Rdec12 dec12 0 1meg
Vdec13 dec13 0 PULSE(0 1 {t_clk+1300p} 25p 25p 25p {t_period})
Rdec13 dec13 0 1meg
Vdec14 dec14 0 PULSE(0 1 {t_clk+1400p} 25p 25p 25p {t_period})
Rdec14 dec14 0 1meg
Vdec15 dec15 0 PULSE(0 1 {t_clk+1500p} 25p 25p 25p {t_period})
Rdec15 dec15 0 1meg
Vdec16 dec16 0 PULSE(0 1 {t_clk+1600p} 25p 25p 25p {t_period})
Rdec16 dec16 0 1meg
Vdec17 dec17 0 PULSE(0 1 {t_clk+1700p} 25p 25p 25p {t_period})
Rdec17 dec17 0 1meg
Vdec18 dec18 0 PULSE(0 1 {t_clk+1800p} 25p 25p 25p {t_period})
Rdec18 dec18 0 1meg
Vdec19 dec19 0 PULSE(0 1 {t_clk+1900p} 25p 25p 25p {t_period})
Rdec19 dec19 0 1meg
Vdec20 dec20 0 PULSE(0 1 {t_clk+2000p} 25p 25p 25p {t_period})
Rdec20 dec20 0 1meg
Vdec21 dec21 0 PULSE(0 1 {t_clk+2100p} 25p 25p 25p {t_period})
Rdec21 dec21 0 1meg
Vdec22 dec22 0 PULSE(0 1 {t_clk+2200p} 25p 25p 25p {t_period})
Rdec22 dec22 0 1meg
Vdec23 dec23 0 PULSE(0 1 {t_clk+2300p} 25p 25p 25p {t_period})
Rdec23 dec23 0 1meg

* SWITCH STEPS
* The pulses below put a breakpoint every 50 ps from 4.4 to 10.4 ns after every rising clock edge,
* over the DAC switches' edges from ff_hot to ss_cold. With the edge steps of 0.4 ns alone the fit
* read a change term of -0.007 % at ss_cold that a run with 25 ps steps over the edges put at 0.
Vsw0 sw0 0 PULSE(0 1 {t_clk+4400p} 50p 50p 50p {t_period})
Rsw0 sw0 0 1meg
Vsw1 sw1 0 PULSE(0 1 {t_clk+4600p} 50p 50p 50p {t_period})
Rsw1 sw1 0 1meg
Vsw2 sw2 0 PULSE(0 1 {t_clk+4800p} 50p 50p 50p {t_period})
Rsw2 sw2 0 1meg
Vsw3 sw3 0 PULSE(0 1 {t_clk+5000p} 50p 50p 50p {t_period})
Rsw3 sw3 0 1meg
Vsw4 sw4 0 PULSE(0 1 {t_clk+5200p} 50p 50p 50p {t_period})
Rsw4 sw4 0 1meg
Vsw5 sw5 0 PULSE(0 1 {t_clk+5400p} 50p 50p 50p {t_period})
Rsw5 sw5 0 1meg
Vsw6 sw6 0 PULSE(0 1 {t_clk+5600p} 50p 50p 50p {t_period})
Rsw6 sw6 0 1meg
Vsw7 sw7 0 PULSE(0 1 {t_clk+5800p} 50p 50p 50p {t_period})
Rsw7 sw7 0 1meg
Vsw8 sw8 0 PULSE(0 1 {t_clk+6000p} 50p 50p 50p {t_period})
Rsw8 sw8 0 1meg
Vsw9 sw9 0 PULSE(0 1 {t_clk+6200p} 50p 50p 50p {t_period})
Rsw9 sw9 0 1meg
Vsw10 sw10 0 PULSE(0 1 {t_clk+6400p} 50p 50p 50p {t_period})
Rsw10 sw10 0 1meg
Vsw11 sw11 0 PULSE(0 1 {t_clk+6600p} 50p 50p 50p {t_period})
Rsw11 sw11 0 1meg
Vsw12 sw12 0 PULSE(0 1 {t_clk+6800p} 50p 50p 50p {t_period})
Rsw12 sw12 0 1meg
Vsw13 sw13 0 PULSE(0 1 {t_clk+7000p} 50p 50p 50p {t_period})
Rsw13 sw13 0 1meg
Vsw14 sw14 0 PULSE(0 1 {t_clk+7200p} 50p 50p 50p {t_period})
Rsw14 sw14 0 1meg
Vsw15 sw15 0 PULSE(0 1 {t_clk+7400p} 50p 50p 50p {t_period})
Rsw15 sw15 0 1meg
Vsw16 sw16 0 PULSE(0 1 {t_clk+7600p} 50p 50p 50p {t_period})
Rsw16 sw16 0 1meg
Vsw17 sw17 0 PULSE(0 1 {t_clk+7800p} 50p 50p 50p {t_period})
Rsw17 sw17 0 1meg
Vsw18 sw18 0 PULSE(0 1 {t_clk+8000p} 50p 50p 50p {t_period})
Rsw18 sw18 0 1meg
Vsw19 sw19 0 PULSE(0 1 {t_clk+8200p} 50p 50p 50p {t_period})
Rsw19 sw19 0 1meg
Vsw20 sw20 0 PULSE(0 1 {t_clk+8400p} 50p 50p 50p {t_period})
Rsw20 sw20 0 1meg
Vsw21 sw21 0 PULSE(0 1 {t_clk+8600p} 50p 50p 50p {t_period})
Rsw21 sw21 0 1meg
Vsw22 sw22 0 PULSE(0 1 {t_clk+8800p} 50p 50p 50p {t_period})
Rsw22 sw22 0 1meg
Vsw23 sw23 0 PULSE(0 1 {t_clk+9000p} 50p 50p 50p {t_period})
Rsw23 sw23 0 1meg
Vsw24 sw24 0 PULSE(0 1 {t_clk+9200p} 50p 50p 50p {t_period})
Rsw24 sw24 0 1meg
Vsw25 sw25 0 PULSE(0 1 {t_clk+9400p} 50p 50p 50p {t_period})
Rsw25 sw25 0 1meg
Vsw26 sw26 0 PULSE(0 1 {t_clk+9600p} 50p 50p 50p {t_period})
Rsw26 sw26 0 1meg
Vsw27 sw27 0 PULSE(0 1 {t_clk+9800p} 50p 50p 50p {t_period})
Rsw27 sw27 0 1meg
Vsw28 sw28 0 PULSE(0 1 {t_clk+10000p} 50p 50p 50p {t_period})
Rsw28 sw28 0 1meg
Vsw29 sw29 0 PULSE(0 1 {t_clk+10200p} 50p 50p 50p {t_period})
Rsw29 sw29 0 1meg

* INPUTS
* A 9-bit LFSR pattern (analysis/dac_edge.py, pattern_pwl) of +-15 mV a side about vdd/2, each bit
* set 20 ns after the clock edge before the one that decides it.
Vcm cm 0 {vdd/2}
Vhalf half 0 PWL(
+ 0.0000n 15m 26017.0625n 15m 26018.0625n -15m 26212.3750n -15m 26213.3750n 15m 26407.6875n 15m
+ 26408.6875n -15m 26993.6250n -15m 26994.6250n 15m 27188.9375n 15m 27189.9375n -15m 27384.2500n -15m
+ 27385.2500n 15m 27774.8750n 15m 27775.8750n -15m 28360.8125n -15m 28361.8125n 15m 28946.7500n 15m
+ 28947.7500n -15m 29142.0625n -15m 29143.0625n 15m 29337.3750n 15m 29338.3750n -15m 29532.6875n -15m
+ 29533.6875n 15m 29923.3125n 15m 29924.3125n -15m 30313.9375n -15m 30314.9375n 15m 30509.2500n 15m
+ 30510.2500n -15m 30704.5625n -15m 30705.5625n 15m 31095.1875n 15m 31096.1875n -15m 31485.8125n -15m
+ 31486.8125n 15m 32267.0625n 15m 32268.0625n -15m 32853.0000n -15m 32854.0000n 15m 33829.5625n 15m
+ 33830.5625n -15m 34024.8750n -15m 34025.8750n 15m 34610.8125n 15m 34611.8125n -15m 34806.1250n -15m
+ 34807.1250n 15m 35001.4375n 15m 35002.4375n -15m 35978.0000n -15m 35979.0000n 15m 36368.6250n 15m
+ 36369.6250n -15m 36563.9375n -15m 36564.9375n 15m 36759.2500n 15m 36760.2500n -15m 36954.5625n -15m
+ 36955.5625n 15m 37345.1875n 15m 37346.1875n -15m 37540.5000n -15m 37541.5000n 15m 37931.1250n 15m
+ 37932.1250n -15m 38126.4375n -15m 38127.4375n 15m 38712.3750n 15m 38713.3750n -15m 38907.6875n -15m
+ 38908.6875n 15m 39298.3125n 15m 39299.3125n -15m 40274.8750n -15m 40275.8750n 15m 40470.1875n 15m
+ 40471.1875n -15m 40665.5000n -15m 40666.5000n 15m 41056.1250n 15m 41057.1250n -15m 41251.4375n -15m
+ 41252.4375n 15m 41446.7500n 15m 41447.7500n -15m 41642.0625n -15m 41643.0625n 15m 42618.6250n 15m
+ 42619.6250n -15m 42813.9375n -15m 42814.9375n 15m 43009.2500n 15m 43010.2500n -15m 43204.5625n -15m
+ 43205.5625n 15m 43399.8750n 15m 43400.8750n -15m 43595.1875n -15m 43596.1875n 15m 43790.5000n 15m
+ 43791.5000n -15m 43985.8125n -15m 43986.8125n 15m 44181.1250n 15m 44182.1250n -15m 45353.0000n -15m
+ 45354.0000n 15m 45548.3125n 15m 45549.3125n -15m 45743.6250n -15m 45744.6250n 15m 45938.9375n 15m
+ 45939.9375n -15m 46329.5625n -15m 46330.5625n 15m 46524.8750n 15m 46525.8750n -15m 46720.1875n -15m
+ 46721.1875n 15m 46915.5000n 15m 46916.5000n -15m 47110.8125n -15m 47111.8125n 15m 47892.0625n 15m
+ 47893.0625n -15m 48282.6875n -15m 48283.6875n 15m 48478.0000n 15m 48479.0000n -15m 48673.3125n -15m
+ 48674.3125n 15m 49259.2500n 15m 49260.2500n -15m 49454.5625n -15m 49455.5625n 15m 50040.5000n 15m
+ 50041.5000n -15m 51212.3750n -15m 51213.3750n 15m 51798.3125n 15m 51799.3125n -15m 52188.9375n -15m
+ 52189.9375n 15m 52774.8750n 15m 52775.8750n -15m 52970.1875n -15m 52971.1875n 15m 53165.5000n 15m
+ 53166.5000n -15m 53556.1250n -15m 53557.1250n 15m 53751.4375n 15m 53752.4375n -15m 54142.0625n -15m
+ 54143.0625n 15m 54923.3125n 15m 54924.3125n -15m 55118.6250n -15m 55119.6250n 15m 55313.9375n 15m
+ 55314.9375n -15m 55509.2500n -15m 55510.2500n 15m 56095.1875n 15m 56096.1875n -15m 56290.5000n -15m
+ 56291.5000n 15m 56485.8125n 15m 56486.8125n -15m 56681.1250n -15m 56682.1250n 15m 56876.4375n 15m
+ 56877.4375n -15m 57462.3750n -15m 57463.3750n 15m 57657.6875n 15m 57658.6875n -15m 58048.3125n -15m
+ 58049.3125n 15m 58243.6250n 15m 58244.6250n -15m 59024.8750n -15m 59025.8750n 15m 59415.5000n 15m
+ 59416.5000n -15m 59806.1250n -15m 59807.1250n 15m 60392.0625n 15m 60393.0625n -15m 61173.3125n -15m
+ 61174.3125n 15m 61368.6250n 15m 61369.6250n -15m 61563.9375n -15m 61564.9375n 15m 62345.1875n 15m
+ 62346.1875n -15m 62540.5000n -15m 62541.5000n 15m 62931.1250n 15m 62932.1250n -15m 63126.4375n -15m
+ 63127.4375n 15m 63517.0625n 15m 63518.0625n -15m 63907.6875n -15m 63908.6875n 15m 64298.3125n 15m
+ 64299.3125n -15m 64493.6250n -15m 64494.6250n 15m 64688.9375n 15m 64689.9375n -15m 65470.1875n -15m
+ 65471.1875n 15m 66056.1250n 15m 66057.1250n -15m 66251.4375n -15m 66252.4375n 15m 67032.6875n 15m
+ 67033.6875n -15m 67813.9375n -15m 67814.9375n 15m 69571.7500n 15m 69572.7500n -15m 70548.3125n -15m
+ 70549.3125n 15m 71329.5625n 15m 71330.5625n -15m 71524.8750n -15m 71525.8750n 15m 72501.4375n 15m
+ 72502.4375n -15m 73087.3750n -15m 73088.3750n 15m 73282.6875n 15m 73283.6875n -15m 73478.0000n -15m
+ 73479.0000n 15m 74063.9375n 15m 74064.9375n -15m 74454.5625n -15m 74455.5625n 15m 74845.1875n 15m
+ 74846.1875n -15m 75235.8125n -15m 75236.8125n 15m 75431.1250n 15m 75432.1250n -15m
+ )
Binp inp_s 0 V = v(cm) + v(half)
Binn inn_s 0 V = v(cm) - v(half)
Rinp inp_s inp 2k
Rinn inn_s inn 2k

* COMPARATOR AND DACS
Xcmp vdd 0 clk inp inn q qb qd pd pdb cmp
Xdac1 vdd 0 pd pdb idac1 q qb o1p o1n dac1
Xdac2 vdd 0 pd pdb idac2 q qb o2p o2n dac2

* VIRTUAL GROUNDS
* The summing nodes sit at vcm, which reaches them through R1 and the in-amp, so each DAC output
* goes into an ideal source at the bias block's vcm.
Evg vg 0 vcm 0 1
V1p o1p vg 0
V1n o1n vg 0
V2p o2p vg 0
V2n o2n vg 0

* TOP-LEVEL LOADS
* The sequencer's dout flop loads qd by its D pin, kept as a capacitor as in the co-simulated macro.
Cw_q q 0 50f
Cw_qb qb 0 50f
Cw_qd qd 0 20f
Cpin_qd qd 0 1.973f
Cw_v2p inp 0 40f
Cw_v2n inn 0 40f
Cw_clk_cmp clk 0 30f
Cw_pd pd 0 60f
Cw_pdb pdb 0 60f
Cw_ib1 ib1 0 40f
Cw_ib2 ib2 0 40f
Cw_idac1 idac1 0 40f
Cw_idac2 idac2 0 40f
Cw_bias_ok bias_ok 0 10f

.control
set num_threads=1
save v(q) v(qb) v(xdac1.tail) v(xdac2.tail) v1p#branch v1n#branch v2p#branch v2n#branch
* 264 clocks from t_clk, and 10 ns more
tran 2n 76.5925u
let current1 = i(v1p) - i(v1n)
let current2 = i(v2p) - i(v2n)
wrdata dac_edge.txt v(q) v(qb) current1 current2 v(xdac1.tail) v(xdac2.tail)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
