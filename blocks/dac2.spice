.subckt dac2 vdd vss pd pdb iref q qb outp outn

* REFERENCE DIODE
XND iref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one source unit

* STEERED SOURCE
XNS1 tail iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 tail iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP outp q tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN outn qb tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HALF-SOURCE BIAS
XNB pg iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HALF SOURCES
XPHP outp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHN outn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN
XDN1 iref pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends dac2
