.subckt int2 vdd vss pd pdb rst ib iref q qb vcm inp inn sump sumn gp gn outp outn

* INPUT RESISTORS
XRP1 inp rp1 vss sky130_fd_pr__res_high_po_0p69 L=52 $ eight 25 kOhm segments a side
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP6 rp5 rp6 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP7 rp6 rp7 vss sky130_fd_pr__res_high_po_0p69 L=52
XRP8 rp7 sump vss sky130_fd_pr__res_high_po_0p69 L=52
XRN1 inn rn1 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN6 rn5 rn6 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN7 rn6 rn7 vss sky130_fd_pr__res_high_po_0p69 L=52
XRN8 rn7 sumn vss sky130_fd_pr__res_high_po_0p69 L=52

* INTEGRATING CAPACITORS
XCP1 sump outn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ three 0.5 pF units a side
XCP2 sump outn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCP3 sump outn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCN1 sumn outp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCN2 sumn outp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCN3 sumn outp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* AMPLIFIER AND DAC
Xota vdd vss pd pdb ib vcm gp gn outp outn ota2
Xdac vdd vss pd pdb iref q qb sump sumn dac2

* RESET
* The switches are low-threshold devices. A standard PMOS has |Vth| near 1.1 V at ss and -40 C,
* so at 1.62 V a standard gate would be nearly open at the mid-rail virtual ground.
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPN sump rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP sump rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNN sumn rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNP sumn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends int2
