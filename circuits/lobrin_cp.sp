.subckt lobrin_cp vdd vss up upb dn dnb vctrl vbp vbn p2 band0 band1 band2 div0 div1 preset pd

* MODE DECODE
xnrun vdd vss preset pd run lobrin_cp_nor2
xirun vdd vss run runb lobrin_cp_inv
xipd vdd vss pd pdb lobrin_cp_inv
xnpre vdd vss preset pdb presetb_on lobrin_cp_nand2
xipre vdd vss presetb_on preset_on lobrin_cp_inv

* GROUP ENABLES
* Pump 1 carries 1 unit, plus 1 in the upper four bands and 1 at N = 6 or 7. Pump 2 carries
* 8 units, 9 at N = 6 or 7. band0, band1 and div0 are not needed.
xnb vdd vss run band2 enb_b lobrin_cp_nand2
xib vdd vss enb_b en_b lobrin_cp_inv
xidv vdd vss div1 div1b lobrin_cp_inv
xnn vdd vss run div1b enb_n lobrin_cp_nand2
xin vdd vss enb_n en_n lobrin_cp_inv

* GROUP GATES
xga vdd vss vbn run runb gn_a lobrin_cp_gate
xgb vdd vss vbn en_b enb_b gn_b lobrin_cp_gate
xgn vdd vss vbn en_n enb_n gn_n lobrin_cp_gate
* Pump 2 has its own gate lines, so its nine units cannot couple into the pump 1 sink.
xg2a vdd vss vbn run runb gn2_a lobrin_cp_gate
xg2n vdd vss vbn en_n enb_n gn2_n lobrin_cp_gate
* vbn moves by up to 25 mV while a pump 2 pulse lasts, as it should. XCg2a and XCg2n hold the pump 2
* lines against it, so the pump current stays put through a pulse.
XCg2a gn2_a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCg2n gn2_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SWITCH DRIVERS
* Every switch gate is one inverter from a PFD output, so the four delays match. Each dump gate is
* one inverter after its switch gate, so the dump lets go after the switch takes the current, and the
* charge of a pulse is timed by the switch gate alone.
XMuin son upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage, as the dn side
XMuip son upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16 $ fast rise at ss, where the sink switch needs son near vdd
XMdin sopb dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.87 ps=7.74 $ three times son for its heavier load
XMdip sopb dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.74
XMubn sonb up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump 2 source, one stage from up
XMubp sonb up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdbn son2 dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump 2 sink, one stage from dnb
XMdbp son2 dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwson son vss 3f $ wire, estimate
Cwson2 son2 vss 3f $ wire, estimate
Cwsonb sonb vss 3f $ wire, estimate
Cwsopb sopb vss 3f $ wire, estimate
XMudn sond son vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink dump gate
XMudp sond son vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMddn sopd sopb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source dump gate
XMddp sopd sopb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwsond sond vss 3f $ wire, estimate
Cwsopd sopd vss 3f $ wire, estimate
XMbdn sond2 son2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump 2 sink dump gate
XMbdp sond2 son2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbsn sopd2 sonb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump 2 source dump gate
XMbsp sopd2 sonb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwsond2 sond2 vss 3f $ wire, estimate
Cwsopd2 sopd2 vss 3f $ wire, estimate

* PUMP 1 SINK
* One unit carries about 0.0044 of a ring tail (0.42 um in a series pair against 48 um, both at 0.6 um length).
* The sink current is steered, not switched. Between pulses it flows from y1, which XMk1d holds within
* 10 mV of vctrl, so d1n stays at the vctrl level and shares little charge with vctrl at the next pulse.
xs1a vss d1n vss gn_a lobrin_cp_unit k=1 $ base
xs1b vss d1n vss gn_b lobrin_cp_unit k=1 $ bands 4 to 7
xs1n vss d1n vss gn_n lobrin_cp_unit k=1 $ N = 6 or 7
XMs1n vctrl son d1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard threshold, since an lvt switch leaks into vctrl when hot, narrow for little channel charge
XMs1d y1 sond d1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to XMs1n
XMk1d vdd g1 y1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.7 nf=2 ad=0.54 as=1.07 pd=4.28 ps=8.56 $ sets y1 against vctrl, and the offset moves by about 4 ps for each 0.1 um
* Both dumps meet at y1, and the legs below draw 2 I1 from it at all times, so XMk1d carries 2 I1
* between pulses and during locked pulses, and never less than I1. Without them y1 floats up during
* every up pulse and is still settling at the next one, so d1n starts above vctrl and kicks charge into it.
xy1a vss y1 vss gn_a lobrin_cp_unit k=2
xy1b vss y1 vss gn_b lobrin_cp_unit k=2
xy1n vss y1 vss gn_n lobrin_cp_unit k=2
Cwy1 y1 vss 3f $ wire, estimate
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, since the XMj1 diode alone lets the y1 steps move g1
Cwd1n d1n vss 2f $ wire, estimate

* PUMP 1 SOURCE
* The reference legs copy the sink legs. The source is steered as the sink is, so XMo1 never turns off.
* A switch at its source would lose about a third of the pulse charge to turning XMo1's channel on.
* XMk1 holds the reference drains at vbp, which follows vctrl, so at low vctrl the source current falls with the sink current.
xr1a vss x1 vss gn_a lobrin_cp_unit k=1
xr1b vss x1 vss gn_b lobrin_cp_unit k=1
xr1n vss x1 vss gn_n lobrin_cp_unit k=1
XMk1 pm1 g1 x1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, in triode with a few tens of mV across it, since pm1 sits about 1.1 V below vdd
XMj1 g1 g1 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of XMk1 at a quarter of its current
XMg1 g1 pm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, since its current flows into vbp and pm1 sits lower beside the 1 um XMd1
* Without XMz1 the mirror keeps the zero-current state it holds during preset, with g1 at ground.
XMz1 vdd pm1 g1 vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up, off once pm1 falls below g1
XMd1 pm1 pm1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ long for output resistance, which keeps up and dn equal near the top of the window
XMo1 o1 pm1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16.3 nf=4 ad=2.36 as=3.55 pd=17.46 ps=26.19 $ 2 % above XMd1, which centres the up/dn ratio over the window
XMs1p vctrl sopb o1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so it lets go as far inside the sopb swing as XMs1n does inside son
XMs1q y1 sopd o1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMs1p
Cwo1 o1 vss 2f $ wire, estimate
XCpm1 pm1 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the mirror gate against switch kicks

* PUMP 2 SINK
* Pump 2 drives the bias replica's output, which the amplifier holds at vctrl, so its charge reaches vbn.
* The replica is inverting, so pump 2 sinks on dn and sources on up. It is steered as pump 1 is, so its
* units and mirror conduct at all times and pm2 and the gn2 lines stay put through a pulse.
* The base group is eight separate units, as the reference unit is one. As a single eight-finger unit
* it carried 8 % more than eight reference units at ss and 7 % less at ff.
xs2a1 vss d2n vss gn2_a lobrin_cp_unit k=1 $ damping near 1 at N = 8
xs2a2 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a3 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a4 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a5 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a6 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a7 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2a8 vss d2n vss gn2_a lobrin_cp_unit k=1
xs2n vss d2n vss gn2_n lobrin_cp_unit k=1 $ holds damping at N = 6 and 7
XMs2n p2 son2 d2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold, as XMs1n
XMs2d y2 sond2 d2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMs2n
Cwd2n d2n vss 3f $ wire, estimate

* PUMP 2 SOURCE
* The reference runs at an eighth of the pump current and XMo2 is eight times XMd2, which keeps the
* pump within its power. The one-unit group's eighth is eight units in series.
xr2a vss x2 vss gn2_a lobrin_cp_unit k=1
xr2n1 vss x2 r2n1 gn2_n lobrin_cp_unit k=1
xr2n2 vss r2n1 r2n2 gn2_n lobrin_cp_unit k=1
xr2n3 vss r2n2 r2n3 gn2_n lobrin_cp_unit k=1
xr2n4 vss r2n3 r2n4 gn2_n lobrin_cp_unit k=1
xr2n5 vss r2n4 r2n5 gn2_n lobrin_cp_unit k=1
xr2n6 vss r2n5 r2n6 gn2_n lobrin_cp_unit k=1
xr2n7 vss r2n6 r2n7 gn2_n lobrin_cp_unit k=1
xr2n8 vss r2n7 vss gn2_n lobrin_cp_unit k=1
XMk2 pm2 g2 x2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ in triode, wide so that x2 follows vctrl down to the low end of the window
XMj2 g2 g2 vbp vss sky130_fd_pr__nfet_01v8 L=0.6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its gate sits as far above vbp as XMk2 sits above x2 at the small XMg2 current
XMg2 g2 pm2 vdd vdd sky130_fd_pr__pfet_01v8 L=3.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a small current, because it flows into vbp
XMz2 vdd pm2 g2 vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up, as XMz1
XMd2 pm2 pm2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance, as XMd1
XMo2 o2 pm2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight fingers of XMd2
XMs2p p2 sonb o2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt, as XMs1p
XMs2q y2 sopd2 o2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ equal to XMs2p
Cwo2 o2 vss 3f $ wire, estimate
XCpm2 pm2 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCpm1

* PUMP 2 DUMP LEVEL
* Between pulses the source dumps into y2 what the sink draws from it. XMk2d holds y2 at the vbp
* level, which the bias holds at rep, and its gate comes from its own diode, so y2 follows the group
* enables. The legs keep it conducting between pulses at an eighth of the pump current, which is all
* the power allows, so XCy2 holds y2 while one half of the pump alone is on the output. Without it the
* charge per unit of phase error at tt was a quarter below the DC current, since y2 then follows every
* unequal pulse and the drain nodes carry its step into rep at the next switch-over.
XMk2d vdd g2y y2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized for y2 at rep, since at its higher drain voltage it would sit above it at the diode's current density
XMj2y g2y g2y vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2y g2y pm2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a thirty-second of XMo2
xy2a vss y2 vss gn2_a lobrin_cp_unit k=1 $ an eighth of the pump current
Cwy2 y2 vss 3f $ wire, estimate
XCy2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XCg2y g2y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCg1

* PRESET LADDER
* The tap sits at 0.45 of vdd, the middle of the tuning window over the corners, and drives C1
* through about 9 kOhm, so vctrl settles to 1 % in 0.79 to 1.37 us after pd falls. The ladder draws
* 40 to 60 uA over the corners, and only while preset is held.
XRl1 vdd l1 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.96 $ about 7 kOhm
XRl2 l1 l2 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.96
XRl3 l2 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=0.96
XRl4 tap l4 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.78 $ about 5.7 kOhm
XRl5 l4 l5 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.78
XRl6 l5 lb vss sky130_fd_pr__res_xhigh_po_0p35 l=0.78
XMle lb preset_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ ladder off outside preset, under 1 % of the lower leg
XMtn vctrl preset_on tap vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.74 $ 1 to 2 kOhm near mid-rail at ss, wider leaks more into vctrl when hot
XMtp vctrl presetb_on tap vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ long, since at 0.15 um it leaked 6 nA into vctrl at ss, and wide to keep the settling time

* WIRES
Cw1 vctrl vss 5f $ wire, estimate
Cw2 p2 vss 5f $ wire, estimate
Cw3 pm1 vss 3f $ wire, estimate
Cw4 pm2 vss 3f $ wire, estimate
Cw5 tap vss 2f $ wire, estimate
.ends lobrin_cp

.subckt lobrin_cp_unit vss out src gn k=1
* Two ring tail devices in series give half the tail current density.
XMa out gn mid vss sky130_fd_pr__nfet_01v8 L=0.6 W={0.42*k} nf={k} ad={0.122*k} as={0.122*k} pd={1.42*k} ps={1.42*k} $ ring tail length
XMb mid gn src vss sky130_fd_pr__nfet_01v8 L=0.6 W={0.42*k} nf={k} ad={0.122*k} as={0.122*k} pd={1.42*k} ps={1.42*k}
.ends lobrin_cp_unit

.subckt lobrin_cp_gate vdd vss vbn en enb gn
XMp gn en vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vbn to an enabled group
XMd gn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds a disabled group off
Cw gn vss 1f $ wire, estimate
.ends lobrin_cp_gate

.subckt lobrin_cp_inv vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic size
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends lobrin_cp_inv

.subckt lobrin_cp_nand2 vdd vss a b y
XMna y a x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair at twice the minimum
XMnb x b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends lobrin_cp_nand2

.subckt lobrin_cp_nor2 vdd vss a b y
XMna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS stack at four times the minimum
XMnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMpb y b x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends lobrin_cp_nor2
