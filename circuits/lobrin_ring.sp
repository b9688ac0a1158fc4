.subckt lobrin_ring vdd vss vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n

* CELLS
* cell 3 feeds cell 1 crossed, which makes the odd inversion
x1 vdd vss vbn vbp o3n o3p o1p o1n lobrin_ring_cell
x2 vdd vss vbn vbp o1p o1n o2p o2n lobrin_ring_cell
x3 vdd vss vbn vbp o2p o2n o3p o3n lobrin_ring_cell

* BAND DECODE
xbd0 vdd vss band0 bandb0 lobrin_ring_inv
xbd1 vdd vss band1 bandb1 lobrin_ring_inv
xbd2 vdd vss band2 bandb2 lobrin_ring_inv

* BANK ON EVERY OUTPUT
xk1p vss o1p bandb0 bandb1 bandb2 lobrin_ring_bank
xk1n vss o1n bandb0 bandb1 bandb2 lobrin_ring_bank
xk2p vss o2p bandb0 bandb1 bandb2 lobrin_ring_bank
xk2n vss o2n bandb0 bandb1 bandb2 lobrin_ring_bank
xk3p vss o3p bandb0 bandb1 bandb2 lobrin_ring_bank
xk3n vss o3n bandb0 bandb1 bandb2 lobrin_ring_bank

* WIRES
* An extracted ring runs at about 0.65 of the bare schematic in the top band, which these loads reproduce.
Cw1p o1p vss 65f $ wire and device layout parasitics, estimate
Cw1n o1n vss 65f $ wire and device layout parasitics, estimate
Cw2p o2p vss 65f $ wire and device layout parasitics, estimate
Cw2n o2n vss 65f $ wire and device layout parasitics, estimate
Cw3p o3p vss 65f $ wire and device layout parasitics, estimate
Cw3n o3n vss 65f $ wire and device layout parasitics, estimate
.ends lobrin_ring

.subckt lobrin_ring_cell vdd vss vbn vbp inp inn outp outn

* INPUT PAIR
XMip outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=8 ad=3.48 as=4.06 pd=28.64 ps=32.48 $ lvt lowers the tail node less than nfet_01v8, so the tail stays in saturation
XMin outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=8 ad=3.48 as=4.06 pd=28.64 ps=32.48

* SYMMETRIC LOADS
XMdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=4 ad=1.74 as=2.61 pd=7.74 ps=11.61 $ lvt gives the load its overdrive at a swing of about 1 V, which keeps the tail in saturation and halves the drift over temperature
XMcp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=4 ad=1.74 as=2.61 pd=7.74 ps=11.61 $ equal to the diode for a symmetric load
XMdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=4 ad=1.74 as=2.61 pd=7.74 ps=11.61
XMcn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=4 ad=1.74 as=2.61 pd=7.74 ps=11.61

* TAIL
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=48 nf=8 ad=6.96 as=7.83 pd=28.64 ps=35.8 $ four times minimum length for supply rejection, wide for a low saturation voltage
Cwt tail vss 3f $ wire, estimate
.ends lobrin_ring_cell

.subckt lobrin_ring_bank vss node bandb0 bandb1 bandb2

* FIXED PART
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ sets the top band above 1 GHz at mid-window in the slow corner

* BINARY UNITS
xc0 node s0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1a node s1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1b node s1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2a node s2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2b node s2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2c node s2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2d node s2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* SWITCHES
XMs0 s0 bandb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ron well below the 2.4 kohm unit reactance at 1 GHz
XMs1 s1 bandb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMs2 s2 bandb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=7.74 ps=11.61
.ends lobrin_ring_bank

.subckt lobrin_ring_inv vdd vss in out
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lobrin_ring_inv
