.subckt lobrin_vmon vdd vss vctrl vlow vhigh pd

* POWER DOWN
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic size
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THRESHOLD LADDER
* 43 equal segments of about 22 kOhm, 1.9 uA in all. vref_low is 13/43 of vdd and vref_high is 26/43,
* which are 15% and 85% of the tuning window at the typical corner.
XRl1 lb n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl4 n3 n4 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl5 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl6 n5 n6 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl7 n6 n7 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl8 n7 n8 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl9 n8 n9 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl10 n9 n10 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl11 n10 n11 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl12 n11 n12 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl13 n12 vref_low vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl14 vref_low n14 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl15 n14 n15 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl16 n15 n16 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl17 n16 n17 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl18 n17 n18 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl19 n18 n19 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl20 n19 n20 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl21 n20 n21 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl22 n21 n22 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl23 n22 n23 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl24 n23 n24 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl25 n24 n25 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl26 n25 vref_high vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl27 vref_high n27 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl28 n27 n28 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl29 n28 n29 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl30 n29 n30 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl31 n30 n31 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl32 n31 n32 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl33 n32 n33 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl34 n33 n34 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl35 n34 n35 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl36 n35 n36 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl37 n36 n37 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl38 n37 n38 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl39 n38 n39 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl40 n39 n40 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl41 n40 n41 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl42 n41 n42 vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl43 n42 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XMle lb pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 1 mV at 2 uA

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
