.subckt lobrin_div vdd vss clk div0 div1 fb pd

* MODE DECODE
XMd1 s6 div0 w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, s6 = div1 nor div0
XMd2 w1 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMd3 s6 div0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum size
XMd4 s6 div1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMd5 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives the two reset gates of flop 1
XMd6 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* FLOP 0 WITH FEEDBACK GATE
* Stage 1 is an OAI22 that picks the Johnson feedback. a2 alone closes the loop for 6,
* a3 alone for 8 (div1 high) and both for 7, which skips state 0000.
XM0a x0 a2 u0 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1 $ stack of three with the clock device, 1.5 times flop 1
XM0a2 u0 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM0a3 x0 a3 v0 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM0a4 v0 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM0b n0 clk x0 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM0c n0 a2 t0 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1 $ two in series, twice flop 1
XM0c2 n0 div1 t0 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM0c3 t0 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM0c4 t0 s6 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM0d m0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ precharge, recovers m in a half period at ss
XM0e m0 n0 y0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ evaluate stack of two
XM0f y0 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM0g r0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ opens the pull-up in power-down
XM0h a0 m0 r0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ output pull-up, stack of two
XM0i a0 clk z0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ evaluate stack of two
XM0j z0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM0k a0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ clears a in power-down, minimum size

* FLOPS 1 TO 3
* Every TSPC flop inverts. The Johnson state is a0, not a1, a2 and a3, because
* flop 3 takes a2 through an inverter. Flops 2 and 3 have the sizes of flop 1 after stage 1.
XM1a x1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of two, twice the NMOS for mobility
XM1b n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM1c n1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ single device, half the PMOS stack
XM1d m1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ precharge, recovers m in a half period at ss
XM1e m1 n1 y1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ evaluate stack of two
XM1f y1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM1g a1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ output pull-up
XM1h a1 clk z1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of three with the reset
XM1i z1 m1 r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM1j r1 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the pull-down in power-down
XM1k a1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sets a in power-down, minimum size

* Flop 2 takes the inverted majority of a1, a3 and a2b in place of a plain inverter.
* It agrees with a1 inverted on every state of the three cycles and sends every other
* state into them within a few clocks, so the counter never locks up after power-on
* without pd or after an upset.
XM2a p2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1 $ stack of three with the clock device, as flop 0
XM2a2 x2 a3 p2 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM2a3 q2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM2a4 q2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM2a5 x2 a2b q2 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM2b n2 clk x2 vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 nf=1
XM2c n2 a1 t2 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1 $ two in series, as flop 0
XM2c2 t2 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM2c3 n2 a2b s2 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM2c4 s2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM2c5 s2 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1
XM2d m2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM2e m2 n2 y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2f y2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2g r2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM2h a2 m2 r2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM2i a2 clk z2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2j z2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2k a2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

XMi1 a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ puts the inversion ahead of flop 3, not in the a3 feedback
XMi2 a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3a x3 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3b n3 clk x3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3c n3 a2b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
XM3d m3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3e m3 n3 y3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM3f y3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM3g r3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3h a3 m3 r3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
XM3i a3 clk z3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM3j z3 m3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM3k a3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* OUTPUT BUFFER
XMo1 fbb a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ light load on the dynamic a0
XMo2 fbb a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMo3 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the reference buffer's PFD stage, so both PFD inputs have equal edges
XMo4 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* WIRES
Cw1 clk vss 4f $ wire, estimate
Cw2 a0 vss 1f $ wire, estimate
Cw3 a1 vss 1f $ wire, estimate
Cw4 a2 vss 1f $ wire, estimate
Cw5 a3 vss 1f $ wire, estimate
Cw6 a2b vss 1f $ wire, estimate
Cw7 fb vss 2f $ wire, estimate

.ends lobrin_div
