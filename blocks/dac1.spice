.subckt dac1 vdd vss pd pdb iref q qb outp outn

* REFERENCE DIODE
* Every NMOS is the same unit of 2 uA over seven resistor segments, each with its own foot switch.
XND1 iref iref nd1 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.35 V of degeneration, so the resistors set the noise
XRD1A nd1 nd1a vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1B nd1a nd1b vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1C nd1b nd1c vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1D nd1c nd1d vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1E nd1d nd1e vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1F nd1e nd1f vss sky130_fd_pr__res_high_po_0p69 L=52
XRD1G nd1f fd1 vss sky130_fd_pr__res_high_po_0p69 L=52
XFD1 fd1 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 kOhm on, the same in every unit
XND2 iref iref nd2 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD2A nd2 nd2a vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2B nd2a nd2b vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2C nd2b nd2c vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2D nd2c nd2d vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2E nd2d nd2e vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2F nd2e nd2f vss sky130_fd_pr__res_high_po_0p69 L=52
XRD2G nd2f fd2 vss sky130_fd_pr__res_high_po_0p69 L=52
XFD2 fd2 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE FILTER
* The bypass holds ng on iref until the timer runs out. After that ng is held by the chain XGH1 to
* XGH4, whose gates sit one replica Vsg below iref. The sixteen replicas XGR carry Ib from XGS at the
* chain's source and bulk voltage, and every unit is the same device, so the chain, in weak
* inversion with both ends near iref, conducts Ib / (64 UT): a conductance set by a bias current
* and not by a leakage. It carries no DC current, so noise on vr only modulates the conductance.
* At ff_hot the zero-bias junctions on ng conduct about as much again. They lead to iref as well,
* so they move no DC level.
* The reference's 1/f noise reaches about 130 uV in band unfiltered, and the path's own noise
* grows with its conductance, so the corner sits near 3 Hz.
* Every junction on ng sits in an n-well tied to iref, because a junction to a rail would pull ng off
* through the high-ohmic path.
XBY ng filter_on iref iref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD ng filter_off ng iref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy takes back the bypass charge
XGH1 ng vr gh1 iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGH2 gh1 vr gh2 iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGH3 gh2 vr gh3 iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGH4 gh3 vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR1 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a narrow or short unit would not scale, so the replica is sixteen copies
XGR2 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR3 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR4 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR5 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR6 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR7 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR8 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR9 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR10 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR11 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR12 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR13 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR14 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR15 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR16 vr vr iref iref sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP gb pdg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the half-source bias, as XTP
XGN gb gb vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
XGS vr gb vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Ib about 0.28 nA; at L=20 this width gave a false operating point at ss_cold
* The hold path's own current noise lands on ng above its corner, so ng carries four units of
* about 2.1 pF on top of the bootstrapped gate of the six units on ng (about 2 pF).
XCF1 ng vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCF2 ng vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCF3 ng vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCF4 ng vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* STEERED SOURCE
XNS1 tail ng ns1 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS1A ns1 ns1a vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1B ns1a ns1b vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1C ns1b ns1c vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1D ns1c ns1d vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1E ns1d ns1e vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1F ns1e ns1f vss sky130_fd_pr__res_high_po_0p69 L=52
XRS1G ns1f fs1 vss sky130_fd_pr__res_high_po_0p69 L=52
XFS1 fs1 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 tail ng ns2 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS2A ns2 ns2a vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2B ns2a ns2b vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2C ns2b ns2c vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2D ns2c ns2d vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2E ns2d ns2e vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2F ns2e ns2f vss sky130_fd_pr__res_high_po_0p69 L=52
XRS2G ns2f fs2 vss sky130_fd_pr__res_high_po_0p69 L=52
XFS2 fs2 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3 tail ng ns3 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS3A ns3 ns3a vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3B ns3a ns3b vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3C ns3b ns3c vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3D ns3c ns3d vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3E ns3d ns3e vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3F ns3e ns3f vss sky130_fd_pr__res_high_po_0p69 L=52
XRS3G ns3f fs3 vss sky130_fd_pr__res_high_po_0p69 L=52
XFS3 fs3 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS4 tail ng ns4 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS4A ns4 ns4a vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4B ns4a ns4b vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4C ns4b ns4c vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4D ns4c ns4d vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4E ns4d ns4e vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4F ns4e ns4f vss sky130_fd_pr__res_high_po_0p69 L=52
XRS4G ns4f fs4 vss sky130_fd_pr__res_high_po_0p69 L=52
XFS4 fs4 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP outp q tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWN outn qb tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HALF-SOURCE BIAS
* Two units feed a diode equal to one half, so it runs at the density and drop of the halves.
XNB1 pdg ng nb1 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1A nb1 nb1a vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1B nb1a nb1b vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1C nb1b nb1c vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1D nb1c nb1d vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1E nb1d nb1e vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1F nb1e nb1f vss sky130_fd_pr__res_high_po_0p69 L=52
XRB1G nb1f fb1 vss sky130_fd_pr__res_high_po_0p69 L=52
XFB1 fb1 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 pdg ng nb2 vss sky130_fd_pr__nfet_01v8 L=20 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2A nb2 nb2a vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2B nb2a nb2b vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2C nb2b nb2c vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2D nb2c nb2d vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2E nb2d nb2e vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2F nb2e nb2f vss sky130_fd_pr__res_high_po_0p69 L=52
XRB2G nb2f fb2 vss sky130_fd_pr__res_high_po_0p69 L=52
XFB2 fb2 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD pdg pdg psd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 4 uA so pg slews fast enough
XRPD vdd psd vss sky130_fd_pr__res_high_po_0p69 L=52
XRGA pdg pgm vss sky130_fd_pr__res_high_po_0p69 L=52
XRGB pgm pg vss sky130_fd_pr__res_high_po_0p69 L=52

* HALF SOURCES
* One resistor segment (0.1 V) per PMOS, because pdg must stay high enough for the NMOS units under it at 1.62 V and -40 C.
XPHP outp pg psp vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 480 um2 for matching, low overdrive for headroom at 1.62 V
XPHN outn pg psn vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Each degeneration resistor is two series halves, drawn interleaved between dummies.
XRHP1 vdd rhp vss sky130_fd_pr__res_high_po_0p69 L=26
XRHP2 rhp psp vss sky130_fd_pr__res_high_po_0p69 L=26
XRHN1 vdd rhn vss sky130_fd_pr__res_high_po_0p69 L=26
XRHN2 rhn psn vss sky130_fd_pr__res_high_po_0p69 L=26

* START-UP TIMER
* ramp charges from a copy of the half-source bias, so the count starts only when the reference current arrives, after pd falls, during a supply ramp or after a loss of the reference.
XTP ramp pdg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the bypass about 13 us after pd falls at tt
XTR ramp pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTL ramp lost vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT ramp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ about 1.5 pF, so the bypass opens after iref has settled at ss_cold
XI1P filter_off ramp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, since ramp crosses slowly
XI1N filter_off ramp vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P filter_on filter_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N filter_on filter_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE LOSS
* lost rises whenever iref falls below about one threshold, as after a supply dip with en high, and
* restarts the timer, so the bypass closes again and reopens only after the reference is back.
XLS lost iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP lost vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, a fraction of a uA

* POWER-DOWN
XDN1 iref pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 pdg pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP2 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dac1
