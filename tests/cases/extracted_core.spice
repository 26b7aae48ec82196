* flat golf_core in the shape Magic extracts it
.subckt golf_core vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2 fcode4
X0 n2p n1p xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.05 l=6
X1 xota1_s1 n1n n2n vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.05 l=6
X2 xota1_s1 xota1_f4 xota1_st vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=0.15
X3 xota1_st xota1_ntail vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=3.6 as=0.9 ps=3.6 w=3 l=1
X4 vdd gl2 n2p vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.1 as=0.4 ps=2.1 w=1.5 l=1.33
X5 n1p n1n xnr2_sn vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=4
X6 xcm1_dk gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.1 as=0.4 ps=2.1 w=1.5 l=1.33
X7 gl1 vss xcm1_dk vdd sky130_fd_pr__pfet_01v8 ad=1.4 pd=5.6 as=1.4 ps=5.6 w=5 l=0.5
X8 vss xcm1_fdio gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.8 as=0.1 ps=0.8 w=0.5 l=1
X9 n1p gl1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.1 as=0.4 ps=2.1 w=1.5 l=1.33
X10 xnr2_rg0 xnr2_q0 gl1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X11 gl2 xcm2_fdio vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.8 as=0.1 ps=0.8 w=0.5 l=1
X12 xcm2_dk gl2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.1 as=0.4 ps=2.1 w=1.5 l=1.33
X13 n1p vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X14 n1p n1p n1p vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.05 l=6
Cw0 gl1 vss 1e-15
.ends
