.subckt lobrin_refbuf vdd_inj vss ref ref_pfd ref_dly

* PFD CHAIN
XMn1 pfd_mid ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ fanout near 3 into the output stage
XMp1 pfd_mid ref vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
XMn2 ref_pfd pfd_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges near 60 ps into the PFD input and its 10 fF route
XMp2 ref_pfd pfd_mid vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
Cw1 pfd_mid vss 1f $ wire, estimate

* DELAY CHAIN
* Kept apart from the PFD chain from the input on, so the delay input does not load the PFD edge
XMn3 dly_mid ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 3 into the output stage
XMp3 dly_mid ref vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
XMn4 ref_dly dly_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edges near 60 ps into the 6 um delay input and its route
XMp4 ref_dly dly_mid vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet
Cw2 dly_mid vss 1f $ wire, estimate

.ends lobrin_refbuf
