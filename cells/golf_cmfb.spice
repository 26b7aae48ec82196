* golf_cmfb: common-mode feedback of one resonator node

.subckt golf_cmfb vdd vss senp senn vcm gl ib

* common-mode sense
XRP senp mid vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 kohm, most of the node's loss
XRN senn mid vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 kohm, most of the node's loss
XCP senp mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, above the 40 fF at mid
XCN senn mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, above the 40 fF at mid

* reference diode, five units of 0.5 uA
XPB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=2 keeps the copies close at low Vsd
XPB2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XPB3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XPB4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XPB5 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* fold sources
XPF1 fold ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 uA with XPF2
XPF2 fold ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* tail bias
XPT tbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.5 uA
XNB tbias tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.5 uA
XNT1 tail tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 uA tail with XNT2
XNT2 tail tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* error pair
XN1 fold mid tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/Id about 15, loop gain against phase margin
XN2 vdd vcm tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN1

* fold into the gate line
* A node common mode above vcm takes more of the fold current through XN1, so less reaches fdio and the
* gate line diode, and the loads supply less.
XPC fdio vss fold vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, holds fold at 1.1-1.25 V
XNF1 fdio fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units, small gates keep the fdio pole above 30 MHz
XNF2 fdio fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG1 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit of XNF1, nineteen make 1.9 tail finger currents
XNG2 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG3 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG4 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG5 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG6 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG7 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG8 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG9 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG10 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG11 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG12 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG13 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG14 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG15 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG16 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG17 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG18 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XNG19 gl fdio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
* A 3 um finger at L=1 carries about 1.25 times the current per um of the wide load legs at the same gate,
* so 2.95 um here stands for 3.8 um of load width, 4.5 uA at 1.18 uA/um.
XPG gl gl vdd vdd sky130_fd_pr__pfet_01v8 w=2.8125 l=1 ad=0.8156 as=0.8156 pd=6.205 ps=6.205 $ gate-line diode, one finger of the loads

* wire loads
Cw_gl gl vss 20f
Cw_mid mid vss 15f
Cw_fold fold vss 10f
Cw_fdio fdio vss 10f

.ends golf_cmfb
