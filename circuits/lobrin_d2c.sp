.subckt lobrin_d2c vdd vss inp inn out pd

* AC COUPLING
XC1 g1 inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 $ 33 fF, ten times the g1 load, so the ring sees about 3 fF
XC2 g2 inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1

* SELF-BIASED INVERTERS
* A feedback resistor holds each inverter at its own trip point. The slicing level
* then follows process and temperature and the duty cycle stays near 50%.
XR1 h1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40 mult=1 $ about 300 kohm, high-pass corner near 100 MHz
XR2 h2 g2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40 mult=1
XM1 h1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ lvt for overdrive at the trip point, 93 uA and 75 ps at tt
XM2 h1 g1 hd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ P/N of 2 puts the trip point near 0.8 V
XM3 h2 g2 ft vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM4 h2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
Cw1 g1 vss 1f $ wire, estimate
Cw2 g2 vss 1f $ wire, estimate

* POWER-DOWN
* pd opens the header of inverter 1 and the footer of inverter 2, so h1 falls, h2 rises,
* and the latch and driver settle with out high and no static current.
XM17 hd pd vdd vdd sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98 nf=1 $ four times XM2, small drop in the bias path
XM18 ft pdb vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 nf=1 $ four times XM3
XM19 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM20 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* SECOND STAGE AND CROSS-COUPLED PAIR
XM5 k1 h1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ fan-out of three into the driver
XM6 k1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 nf=1 $ P/N of 2.4 centres the k duty
XM7 k2 h2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XM8 k2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 nf=1
XM9 k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ a third of the second stage, aligns k1 and k2
XM10 k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XM11 k1 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM12 k1 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Cw3 k1 vss 1f $ wire, estimate
Cw4 k2 vss 1f $ wire, estimate

* OUTPUT DRIVER
XM13 out k2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ 100 fF in about 80 ps
XM14 out k2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 nf=1 $ P/N of 3.1 balances the duty at the slow and fast corners
Cw5 out vss 2f $ wire, estimate

.ends lobrin_d2c
