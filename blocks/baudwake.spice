.subckt baudwake vdd vss inp inn vcm clk en dout ready

* BIAS
Xbias vdd vss pd pdb ib1 ib2 idac1 idac2 vcm bias_ok bias

* LOOP FILTER
* Each integrator's summing node is joined to its OTA input here, where the stability
* benches put their loop-gain probe.
Xint1 vdd vss pd pdb rst ib1 idac1 q qb vcm inp inn sum1p sum1n sum1p sum1n v1p v1n int1
Xint2 vdd vss pd pdb rst ib2 idac2 q qb vcm v1p v1n sum2p sum2n sum2p sum2n v2p v2n int2

* QUANTIZER AND SEQUENCER
Xcmp vdd vss clk_cmp v2p v2n q qb qd pd pdb cmp
Xseq vdd vss clk en bias_ok qd pd pdb rst clk_cmp dout ready seq

* ESTIMATED WIRE LOADS
* About 0.15 fF/um of metal 2 to 3 over the planned floorplan; the long runs are the
* DAC switch lines, the clock and the power-down lines that reach every block.
Cw_sum1p sum1p vss 30f
Cw_sum1n sum1n vss 30f
Cw_v1p v1p vss 60f
Cw_v1n v1n vss 60f
Cw_sum2p sum2p vss 20f
Cw_sum2n sum2n vss 20f
Cw_v2p v2p vss 40f
Cw_v2n v2n vss 40f
Cw_q q vss 50f
Cw_qb qb vss 50f
Cw_qd qd vss 20f
Cw_clk_cmp clk_cmp vss 30f
Cw_pd pd vss 60f
Cw_pdb pdb vss 60f
Cw_rst rst vss 40f
Cw_bias_ok bias_ok vss 10f
Cw_ib1 ib1 vss 40f
Cw_ib2 ib2 vss 40f
Cw_idac1 idac1 vss 40f
Cw_idac2 idac2 vss 40f
.ends baudwake
