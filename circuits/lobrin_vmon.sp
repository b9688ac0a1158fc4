.subckt lobrin_vmon vdd vss vctrl vlow vhigh pd

* POWER DOWN
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic size
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THRESHOLD LADDERS
* vref_low is set by XRl1 and XRt from the diode dref, which stays near 0.98 V over the corners, since the
* window's low edge does not follow vdd. vref_high divides vdd against vref_low at about 0.51, as the
* window's top moves with vdd. XRl2 and XRl3 are long so that their current, which follows vdd, moves
* vref_low by only a few mV.
XRl1 lb vref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=62.23 $ 21.13 units of 2.945 um, and with XRt sets vref_low near 0.61 V
XRl2 vref_low vref_high vss sky130_fd_pr__res_xhigh_po_0p35 l=271.53 $ 92.2 units
XRl3 vref_high vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=258.57 $ 87.8 units, about 0.5 uA in the chain
XMle lb pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 1 mV at 2 uA

* LOW EDGE TRACKING
* The window's low edge is 0.475 V at tt and ff but 0.497 V at ss, so vref_low hangs mostly on a long,
* strongly inverted NMOS diode, whose voltage rises at ss and 125 C and falls at ff and -40 C. Its width
* sets that trend against the chain current's and the load of XRt.
XMdp dref pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XMbp, 6 uA, so XRt's 1.1 uA moves dref little
XMdd dref dref vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.68 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ narrow and long for strong inversion
XRt dref vref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=49.68 $ 16.87 units

* BIAS
* About 3 uA from a 400 kOhm resistor into an NMOS diode, copied to a PMOS diode for the low comparator.
XRb vdd rb vss sky130_fd_pr__res_xhigh_po_0p35 l=54
XMbs rb pdb nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the bias in power down
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching with the tails
XMbd nbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tails off in power down
XMbm pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMbn
XMbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching with XMlt
XMbu pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tails off in power down

* LOW COMPARATOR
* PMOS inputs, since vref_low sits too near ground for an NMOS pair at the slow corner.
XMlt tl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMbp, 3 uA
XMl1 dl vctrl tl vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and wide for gain and offset
XMl2 ol vref_low tl vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 dl dl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror for gain
XMl4 ol dl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIGH COMPARATOR
XMht th nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMbn, 3 uA
XMh1 dh vctrl th vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation at the fast corner
XMh2 oh vref_high th vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh3 dh dh vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror for gain
XMh4 oh dh vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUTS
* ol falls and oh rises when vctrl leaves the window. pd forces both flags low.
XMhin ohb oh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic size
XMhip ohb oh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl vdd vss ol pd vlow lobrin_vmon_nor2
xnh vdd vss ohb pd vhigh lobrin_vmon_nor2

* WIRES
Cw1 vctrl vss 5f $ wire, estimate
Cw2 vref_low vss 2f $ wire, estimate
Cw3 vref_high vss 2f $ wire, estimate
.ends lobrin_vmon

.subckt lobrin_vmon_nor2 vdd vss a b y
XMna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS stack at four times the minimum
XMnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMpb y b x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends lobrin_vmon_nor2
