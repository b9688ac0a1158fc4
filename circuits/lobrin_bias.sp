.subckt lobrin_bias vdd vss vctrl vbn vbp rep pd

* REPLICAS
xrep vdd vss vctrl vbn rep lobrin_bias_half
xbuf vdd vss vbp vbn vbp lobrin_bias_half
Cwr rep vss 2f $ wire, estimate

* AMPLIFIER
xamp vdd vss rep vctrl vbn ibias lobrin_bias_amp

* AMPLIFIER CURRENT
* The amplifier runs from a resistor reference, not from vbn, so its gain does not fall with the ring current.
xref vdd vss pdb ibias lobrin_bias_ref

* START-UP
XMsw sn pd vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, a few uA while running
XMss sn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsi vbn sn vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER DOWN
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdn vbn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds sn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwn vbn vss 10f $ wire, estimate
Cwp vbp vss 10f $ wire, estimate
.ends lobrin_bias

.subckt lobrin_bias_half vdd vss gate vbn out
XMd out out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an eighth of the ring load
XMc out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi out vdd tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on, as the conducting side of a cell
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ an eighth of the ring tail
.ends lobrin_bias_half

.subckt lobrin_bias_amp vdd vss inp inn out ibias
XMa mir inp src vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad=11.6 as=12.47 pd=49.28 ps=52.98 $ lvt keeps the pair working down to vctrl of 0.6 V
XMb out inn src vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad=11.6 as=12.47 pd=49.28 ps=52.98
XMpa mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=14.32 ps=21.48 $ lvt puts the mirror node near vbn, which removes most of the systematic offset
XMpb out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=14.32 ps=21.48
XMt src ibias vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=12 ad=6.96 as=7.54 pd=30.96 ps=35.48 $ six times the reference, short for headroom at low vctrl
Cwm mir vss 2f $ wire, estimate
.ends lobrin_bias_amp

.subckt lobrin_bias_ref vdd vss pdb ibias
XR vdd top vss sky130_fd_pr__res_high_po_0p69 l=40 $ about 22 kohm for 50 uA
XMen ibias pdb top vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends lobrin_bias_ref
