.subckt bias vdd vss pd pdb ib_ota1 ib_ota2 idac1 idac2 vcm bias_ok

* BETA MULTIPLIER
XN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, weak inversion
XN2 vbp vbn nrb vss sky130_fd_pr__nfet_01v8 L=4 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ K = 8
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for supply rejection
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRB1 nrb nrb1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ 75 kOhm sets 1 uA
XRB2 nrb1 nrb2 vss sky130_fd_pr__res_high_po_0p69 L=52
XRB3 nrb2 vss vss sky130_fd_pr__res_high_po_0p69 L=52

* START-UP
* sense keeps the kick on until an eighth of the core current beats the leaker, so the core leaves
* the kick near its own current on a slow supply ramp. The leaker is gated by start.
XMU sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so its leakage cannot flip sense
XML1 sense start nl1 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2 nl1 start nl2 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML3 nl2 start vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC sense pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS sense vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ holds sense low while vdd ramps

* RUNNING DETECTOR
* sense holds its level once the leaker is off, so a dip can leave it high on a dead core. run is a
* static copy of the core current against a small sink from the divider, low whenever the core
* carries no current, and it restarts the kick and clears bias_ok.
XPR run vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the core current
XNR1 run nt5 nr1 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 100 to 200 nA, the only current drawn once running
XNR2 nr1 nt5 nr2 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR3 nr2 nt5 nr3 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR4 nr3 nt5 nr4 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR5 nr4 nt5 nr5 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR6 nr5 nt5 nr6 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR7 nr6 nt5 nr7 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR8 nr7 nt5 nr8 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR9 nr8 nt5 nr9 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR10 nr9 nt5 nr10 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR11 nr10 nt5 nr11 vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR12 nr11 nt5 vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR run pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICK
* start = pd low and (sense or run low)
XMS vbp start vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so the kick wins at every corner
XSP1 nst pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 start sense nst vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3 start run nst vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN1 start sense nsr vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 nsr run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2 start pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CTAT CURRENT
XP4 nd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 nd na vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 nsum nd na vss sky130_fd_pr__nfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCD nd vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ loop compensation
XRC1 na nrc1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ 300 kOhm, CTAT share of the DAC current
XRC2 nrc1 nrc2 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC3 nrc2 nrc3 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC4 nrc3 nrc4 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC5 nrc4 nrc5 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC6 nrc5 nrc6 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC7 nrc6 nrc7 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC8 nrc7 nrc8 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC9 nrc8 nrc9 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC10 nrc9 nrc10 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC11 nrc10 nrc11 vss sky130_fd_pr__res_high_po_0p69 L=52
XRC12 nrc11 vss vss sky130_fd_pr__res_high_po_0p69 L=52

* PTAT SHARE AND SUM
XNK nsum vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ PTAT share, sets the temperature balance
XPD nsum nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DAC REFERENCE OUTPUTS
XPO1 idac1 nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=31.72 ad=9.2 as=9.2 pd=64.02 ps=64.02 $ I1 x R1 = 0.400 V at tt
XPO2 idac2 nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=5.83 ad=1.69 as=1.69 pd=12.24 ps=12.24 $ I2 / I1 = 0.1875 into the real diodes

* OTA BIAS OUTPUTS
* Own diode, so the wide output gates stay off the core node.
XNO npo vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPO npo npo nso vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1 ib_ota1 npo nsb1 vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 10 uA at tt
XPB2 ib_ota2 npo nsb2 vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
* The wide LVT outputs leak about 60 nA each at ff and 125 C with their gates at vdd, so standard
* PMOS source switches cut them in power-down. The diode has its own switch at the same current
* density, so the drops cancel in the mirror ratio.
XSO nso pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 nsb1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=9 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSB2 nsb2 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* COMMON-MODE DIVIDER
* The switch heads the divider, so vcm falls to vss in power-down, where the OTA outputs and,
* through the reset switches, the summing nodes already sit. The driver follows vcm, and no
* current then flows through the input resistors.
XVP ntop pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 4 mV drop, so vcm sits 2 mV below vdd/2
XVT1 ntop nt1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ 2 x 200 kOhm, 100 kOhm at vcm
XVT2 nt1 nt2 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT3 nt2 nt3 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT4 nt3 nt4 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT5 nt4 nt5 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT6 nt5 nt6 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT7 nt6 nt7 vss sky130_fd_pr__res_high_po_0p69 L=52
XVT8 nt7 vcm vss sky130_fd_pr__res_high_po_0p69 L=52
XVB1 vcm nv1 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB2 nv1 nv2 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB3 nv2 nv3 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB4 nv3 nv4 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB5 nv4 nv5 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB6 nv5 nv6 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB7 nv6 nv7 vss sky130_fd_pr__res_high_po_0p69 L=52
XVB8 nv7 vss vss sky130_fd_pr__res_high_po_0p69 L=52

* SUPPLY CHECK
* XNZ outruns XPZ once 0.69 vdd exceeds its Vgs plus a PTAT drop, near vdd = 1.4 V.
XPZ nz vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNZ nz nt5 nzs vss sky130_fd_pr__nfet_01v8 L=4 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRZ1 nzs nrz1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ PTAT drop that flattens the threshold
XRZ2 nrz1 nrz2 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ3 nrz2 nrz3 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ4 nrz3 nrz4 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ5 nrz4 nrz5 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ6 nrz5 nrz6 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ7 nrz6 nrz7 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ8 nrz7 nrz8 vss sky130_fd_pr__res_high_po_0p69 L=52
XRZ9 nrz8 vss vss sky130_fd_pr__res_high_po_0p69 L=52
* nz is held high until the core runs, because XNZ alone would flag a supply with no bias.
XZP nz startb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FLAG LOGIC
XIS1P startb start vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIS1N startb start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIZP nzb nz vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIZN nzb nz vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1P okb nzb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2P okb sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA3P okb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA4P okb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1N okb nzb na1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2N na1 sense na2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA3N na2 pdb na3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA4N na3 run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOP bias_ok okb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON bias_ok okb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed low for a supply below 0.6 V

* POWER-DOWN
* PMOS switches are 0.35 um long, since 0.15 um ones leak microamps at ff and 125 C.
XDP1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP2 nsum pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP3 npo pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN1 vbn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN2 nd pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
