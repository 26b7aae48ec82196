* golf_cmfb: common-mode feedback of one resonator node

.subckt golf_cmfb vdd vss senp senn vcm gl ib

* common-mode sense
XRP senp mid vss sky130_fd_pr__res_high_po_0p35 l=89.6 $ 90 kohm, most of the node's loss; native Q 11 or less at ff with high R and C, 4.7 or more at 85 C
XRN senn mid vss sky130_fd_pr__res_high_po_0p35 l=89.6 $ 90 kohm, as XRP
XCP senp mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, above the 40 fF at mid
XCN senn mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, above the 40 fF at mid

* reference diode, one OTA tail finger
XPB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=2 keeps the copies close at low Vsd
XPB2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* fold source, equal to the reference
XPF1 fold ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XPF2 fold ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* tail, equal to the reference
XPT tbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, half the reference
XNB tbias tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XNT1 tail tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XNT2 tail tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* error pair
* The gate line's pole (XPG's gm over the loads' gates) sits near 9 MHz; W/L 1/7 puts the loop's
* unity gain near 3.4 MHz at low C, for 58 deg and more.
XN1 fold mid tail vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two fingers of 0.5
XN2 vdd vcm tail vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matches XN1

* fold into the gate line
* A node common mode above vcm takes more of the fold current through XN1, so less reaches fdio and the
* gate-line diode, and the loads supply less. At balance fdio carries half the reference, and seven
* units make the 3.5 tail fingers that one load finger needs.
XPC fdio vss fold vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds fold near 1.15 V
XNF fx fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, small gates keep the fdio pole high
XNG1 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG2 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG3 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG4 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG5 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG6 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG7 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit

* fold diode's drain held at the gate line
* At 1.55 to 1.62 V the gate line sits 0.11 to 0.22 V up, where XNG ran 10 to 13% below a diode at
* 0.75 V and the nodes' common mode fell 19 to 40 mV below vcm. Where the gate line sits above the
* diode (the fast corners) XNK closes, in triode.
XNK fdio gk fx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate one vgs above the gate line
XNC fdio fdio fx vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps fx above 0.1 V
XNJ gk gk gl vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XNK's density at 1/16 of its current
XPJ gk ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 50 nA into the gate line, 1% of XPG's

* gate-line diode, one finger of the loads
* The cascode gives the diode about the loads' Vsd, so the loads copy it without a channel-length error.
XPG dk gl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one load finger
XPK gl vss dk vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low overdrive puts dk near the nodes' common mode
.ends golf_cmfb
