.subckt int1 vdd vss pd pdb rst ib iref q qb vcm inp inn sump sumn gp gn outp outn

* INPUT RESISTORS
XRP1 inp rp1 vss sky130_fd_pr__res_high_po_0p69 L=51.81 $ four segments a side, 25 kOhm less a quarter of the cut switch
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRP4 rp3 rpc vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRN1 inn rn1 vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p69 L=51.81
XRN4 rn3 rnc vss sky130_fd_pr__res_high_po_0p69 L=51.81

* INPUT CUT
* In power-down vcm and the summing nodes fall to vss while the in-amp can hold one input near
* -0.4 V, so R1 is opened at its virtual-ground end. A PMOS with its gate on pd and its well on vdd
* stays off for every input in range, where an NMOS gate at vss would conduct below ground.
* The switch is part of R1 (0.36 kOhm at tt, 1.5 kOhm at ss_cold), and its voltage barely moves
* because both ends sit at the virtual ground.
XMCP rpc pd sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCN rnc pd sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* INTEGRATING CAPACITORS
XCP1 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ eight 1 pF units a side
XCP2 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP3 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP4 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP5 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP6 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP7 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCP8 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN1 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN2 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN3 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN4 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN5 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN6 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN7 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN8 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* AMPLIFIER AND DAC
Xota vdd vss pd pdb ib vcm gp gn outp outn ota1
Xdac vdd vss pd pdb iref q qb sump sumn dac1

* RESET
* The switches are low-threshold devices. A standard PMOS has |Vth| near 1.1 V at ss and -40 C,
* so at 1.62 V a standard gate would be nearly open at the mid-rail virtual ground.
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPN sump rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP sump rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNN sumn rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNP sumn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends int1
