.subckt lobrin_pgen_cell vdd vss vbn vbp inp inn outp outn
XMip outn inp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ring cell devices at a sixteenth
XMin outp inn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ same load device as the ring, so the swing tracks it
XMcp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMcn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends lobrin_pgen_cell

.subckt lobrin_pgen_bank vss node bandb0 bandb1 bandb2
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ ring bank unit at about a tenth
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XMs0 s0 bandb0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 s1 bandb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 s2 bandb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lobrin_pgen_bank

.subckt lobrin_pgen vdd vdd_inj vss in pulse pulseb vbn vbp band0 band1 band2 pd

* INPUT
XMi1p inb in vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n inb in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p ind inb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n ind inb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw1 ind vss 3f $ wire, estimate
Cw2 inb vss 3f $ wire, estimate

* BAND CODE
XMbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS FILTER
* Keeps the 20 MHz supply ripple that rides on vbn out of the pulse width.
XRf vbn vbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 $ about 260 kohm
XMfc vss vbf vss vss sky130_fd_pr__nfet_01v8 l=12 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF
Cw8 vbf vss 3f $ wire, estimate

* LOAD BIAS ON VDD_INJ
* The replica runs on vdd_inj, so its outputs carry the filtered rail and not the tone on vdd. On
* vdd and vbp, the tone moved the pulse 2.96 ps pp at code 0 on tt (0.89 now). vbpi sits as far
* below vdd_inj as vbp sits below vdd, so the replica loads see the ring's gate drive.
XMa na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA
XMb na na vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc vbpi na vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd vbpi vbpi vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMa
XMe vdd_inj vbpi vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=4 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.3 pF, holds vbpi to vdd_inj against the load kicks

* REPLICA DELAY
* One ring cell on the ring's own bias and band code. Its devices are a sixteenth of the ring's
* and its band capacitors about a tenth, and the fixed load is kept small so the band part
* dominates and the width follows the band.
Xc1 vdd_inj vss vbf vbpi ind inb ap an lobrin_pgen_cell
Xk1 vss ap bandb0 bandb1 bandb2 lobrin_pgen_bank
Xk2 vss an bandb0 bandb1 bandb2 lobrin_pgen_bank
Cw3 ap vss 1.5f $ wire, estimate
Cw4 an vss 1.5f $ wire, estimate

* BACK TO CMOS
XMdi1 dm ap dt vss sky130_fd_pr__nfet_01v8 l=0.4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular Vt keeps dt low, so the pair stays saturated
XMdi2 dout an dt vss sky130_fd_pr__nfet_01v8 l=0.4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdl1 dm dm vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps dm high
XMdl2 dout dm vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdt dt vbf vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two thirds of the replica current
XMl1p lateb dout vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1n lateb dout vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw5 dout vss 2f $ wire, estimate

* PULSE
* The falling path through lateb is sized up to match the rising path through ind, so the CMOS
* part of the width, which does not follow the band, stays small.
XMn1p n1 ind vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2p n1 lateb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3p n1 pdb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1n n1 ind x1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn2n x1 lateb x2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn3n x2 pdb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo1p pulse n1 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1n pulse n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2p pulseb pulse vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2n pulseb pulse vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw6 pulse vss 5f $ wire, estimate
Cw7 pulseb vss 5f $ wire, estimate

.ends lobrin_pgen
