.subckt ota1 vdd vss pd pdb ib vcm inp inn outp outn

* BIAS
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA from bias
XMN1 pb ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same width as XMB to avoid the narrow-width shift
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ half a load

* INPUT STAGE
XM0F1 tail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 10 uA units
XM0F2 tail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM0C1 tail nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 20 uA set by the CMFB
XM0C2 tail nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0C3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0C4 tail nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 o1n inp tail vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 112 um2 for offset and flicker
XM2 o1p inn tail vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 112 um2 for offset and flicker
XM3 o1n pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=56 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ long load, low Vdsat at ff hot
XM4 o1p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=56 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ long load, low Vdsat at ff hot

* OUTPUT STAGE
XM5 outp o1n vdd5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 0.9 mS for the second pole
XM6 outn o1p vdd5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 0.9 mS for the second pole
XM7 outp ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA sink
XM8 outn ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA sink

* COMPENSATION
XRZP o1n zp vss sky130_fd_pr__res_high_po_0p35 L=1.2 $ near 1/gm5
XRZN o1p zn vss sky130_fd_pr__res_high_po_0p35 L=1.2
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ 1.2 pF
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=24 L=24

* COMMON-MODE SENSE
XRSP1 outp sp1 vss sky130_fd_pr__res_high_po_0p35 L=45 $ 366 kOhm a side at tt (342 to 392 over corners) keeps the second-stage gain
XRSP2 sp1 sp2 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP3 sp2 sp3 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP4 sp3 sp4 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP5 sp4 sp5 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP6 sp5 sp6 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP7 sp6 sp7 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSP8 sp7 cms vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN1 outn sn1 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN2 sn1 sn2 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN3 sn2 sn3 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN4 sn3 sn4 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN5 sn4 sn5 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN6 sn5 sn6 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN7 sn6 sn7 vss sky130_fd_pr__res_high_po_0p35 L=45
XRSN8 sn7 cms vss sky130_fd_pr__res_high_po_0p35 L=45
XCSP cms outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF; bottom plate on the output, so its parasitic stays off cms
XCSN cms outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* COMMON-MODE AMPLIFIER
* The CMFB trims the tail rather than the loads, so the large loads sit on a quiet bias
* and their gate capacitance stays out of the common-mode loop. XMDC holds the drain of XMD
* near the tail voltage, so the mirror into XM0C is not skewed by channel-length modulation.
XMC0 ctail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMC1 cu cms ctail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 cd vcm ctail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 nb cd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD nbx nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDC nb nb nbx vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ self-cascode

* START-UP
* With rst high the outputs drive the inputs, so outputs near vss cut the pair off and hold
* o1 at vdd. XMC5 to XMC8 copy the current of XMC1 onto st against a 0.2 uA pull-up. When
* the output common mode falls far below vcm that copy vanishes, st rises and XMSP and XMSN
* pull o1 down until the outputs return.
XMC5 cu cu vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 cv cu vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 cv cv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 st cv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0 st pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA
XMSP o1n st vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN o1p st vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* XMPS cuts the output-stage supply, because the LVT output devices leak about 0.7 uA each at
* ff and 125 C with their gates at vdd.
XMPS vdd5 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15 mV drop at 200 uA
XMP1 ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 o1n pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 o1p pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 cd pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 nb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 outp pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 outn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 st pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
