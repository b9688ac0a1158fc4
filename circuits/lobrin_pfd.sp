.subckt lobrin_pfd vdd vss ref fb up upb dn dnb

* INPUT INVERTERS
* The NAND core acts on falling edges, so both inputs are inverted here
XMn1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on refbuf
XMp1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XMn2 fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref side
XMp2 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the ref side
Cw1 refb vss 1f $ wire, estimate
Cw2 fbb vss 1f $ wire, estimate

* REF LATCH
* a1 = nand(refb, upn)
XMn3 a1 refb a1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMn4 a1s upn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMp3 a1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
XMp4 a1 upn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
* l1 = nand(a1, l2)
XMn5 l1 a1 l1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMn6 l1s l2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMp5 l1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
XMp6 l1 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
* l2 = nand(l1, rstd)
XMn7 l2 l1 l2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMn8 l2s rstd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two at twice minimum
XMp7 l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
XMp8 l2 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as strong as the stack
* upn = nand(a1, l1, rstd), low while up is asserted
XMn9 upn a1 upx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of three at three times minimum
XMn10 upx l1 upy vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of three at three times minimum
XMn11 upy rstd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of three at three times minimum
XMp9 upn a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the other gates
XMp10 upn l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the other gates
XMp11 upn rstd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the other gates
Cw3 a1 vss 1.5f $ wire, estimate
Cw4 l1 vss 1.5f $ wire, estimate
Cw5 l2 vss 1f $ wire, estimate
Cw6 upn vss 1.5f $ wire, estimate

* FB LATCH
* b1 = nand(fbb, dnn)
XMn13 b1 fbb b1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMn14 b1s dnn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp13 b1 fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp14 b1 dnn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
* m1 = nand(b1, m2)
XMn15 m1 b1 m1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMn16 m1s m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp15 m1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp16 m1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
* m2 = nand(m1, rstd)
XMn17 m2 m1 m2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMn18 m2s rstd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp17 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp18 m2 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
* dnn = nand(b1, m1, rstd), low while dn is asserted
XMn19 dnn b1 dnx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ mirror of the ref latch
XMn20 dnx m1 dny vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ mirror of the ref latch
XMn21 dny rstd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ mirror of the ref latch
XMp19 dnn b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp20 dnn m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
XMp21 dnn rstd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the ref latch
Cw7 b1 vss 1.5f $ wire, estimate
Cw8 m1 vss 1.5f $ wire, estimate
Cw9 m2 vss 1f $ wire, estimate
Cw10 dnn vss 1.5f $ wire, estimate

* RESET
* Reset is taken from the buffered outputs rather than from a four-input NAND on a1, l1, b1 and m1.
* That stack loaded whichever of a1 and b1 switched second and made the gain near zero 7 to 19% high.
XMn23 rst upn1 rsx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack split in two halves with the inputs swapped
XMn24 rsx dnn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ so up and dn see the same load
XMn25 rst dnn1 rsy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half
XMn26 rsy upn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half
XMp23 rst upn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the other gates
XMp24 rst dnn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the other gates
Cw11 rst vss 1.5f $ wire, estimate

* RESET DELAY
* Two more stages keep both outputs high for about 300 ps at ff when the inputs are aligned, so there is no dead zone
XMn27 rd1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, adds delay
XMp27 rd1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
XMn28 rstd rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives six gates
XMp28 rstd rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
Cw12 rd1 vss 1f $ wire, estimate
Cw13 rstd vss 3f $ wire, estimate

* UP OUTPUTS
* up passes an always-on transmission gate where upb passes a second inverter, so the two switch together
XMn31 upn1 upn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ fanout near 3 into the driver
XMp31 upn1 upn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ twice the nfet
XMn32 upn2 vdd upn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pass gate, always on
XMp32 upn2 vss upn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide pfet sets the pass-gate edge so that upb and dn have equal widths
XMn33 upb upn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edges under 50 ps into a pump switch driver
XMp33 upb upn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XMn34 up upn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as upb
XMp34 up upn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as upb
Cw14 upn1 vss 1f $ wire, estimate
Cw15 upn2 vss 1f $ wire, estimate
Cw16 up vss 4f $ wire to pump, estimate
Cw17 upb vss 4f $ wire to pump, estimate

* DN OUTPUTS
XMn35 dnn1 dnn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of the up side
XMp35 dnn1 dnn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ mirror of the up side
XMn36 dnn2 vdd dnn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ pass gate, always on
XMp36 dnn2 vss dnn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide pfet sets the pass-gate edge so that upb and dn have equal widths
XMn37 dnb dnn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up side
XMp37 dnb dnn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up side
XMn38 dn dnn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up side
XMp38 dn dnn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up side
Cw18 dnn1 vss 1f $ wire, estimate
Cw19 dnn2 vss 1f $ wire, estimate
Cw20 dn vss 4f $ wire to pump, estimate
Cw21 dnb vss 4f $ wire to pump, estimate

.ends lobrin_pfd
