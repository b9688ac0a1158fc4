.subckt lobrin_vmon vdd vss vctrl vlow vhigh pd

* POWER DOWN
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic size
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THRESHOLD LADDER
* Three sections of 13.52, 10.92 and 18.56 units of 2.94 um effective length, about 1.9 uA in all.
* vref_low sits at 15 % of the tuning window with XRt's pull. vref_high stays at 1.09 V at tt, 49 % of the
* window, because the window's top runs on to where the ring's tail carries about 5 % of its preset
* current, and a trip at 85 % would flag only after the ring had all but stopped.
XRl1 lb vref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=39.82 $ 13.52 units, with XRt's pull sets vref_low
XRl2 vref_low vref_high vss sky130_fd_pr__res_xhigh_po_0p35 l=32.14 $ 10.92 units
XRl3 vref_high vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=54.62 $ 18.56 units
XMle lb pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 1 mV at 2 uA

* LOW EDGE TRACKING
* The window's low edge stays near 0.48 V over the corners while vdd moves by 10 %, so a ladder alone
* leaves vref_low 2.2 points off at ss and ff. XRt pulls vref_low a quarter of the way toward a long,
* strongly inverted NMOS diode, whose voltage rises at ss and 125 C and falls at ff and -40 C.
XMdp dref pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMbp, 3 uA
XMdd dref dref vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long for strong inversion
XRt dref vref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=80.92 $ 27.5 units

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
