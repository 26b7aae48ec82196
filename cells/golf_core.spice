* golf_core: gyrator resonator, two OTAs, negative conductances, CMFB and tank capacitors
.subckt golf_core vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4

* gyrator, node 1 (n1p, n1n) to node 2 (n2p, n2n) and back crossed
XOTA1 vdd vss n1p n1n n2p n2n gl2 ib_ota1 ntail1 icm2 inr1 vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 golf_ota
XOTA2 vdd vss n2p n2n n1n n1p gl1 ib_ota2 ntail2 icm1 inr2 vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 golf_ota

* negative conductances, each fed from a copy of the tail of the OTA driving its node
XNR1 vdd vss n2p n2n inr1 qcode0 qcode1 qcode2 qcode3 qcode4 golf_negr
XNR2 vdd vss n1p n1n inr2 qcode0 qcode1 qcode2 qcode3 qcode4 golf_negr

* common-mode feedback, one a node, biased from the tail of the OTA driving it
XCM1 vdd vss n1p n1n vcm gl1 icm1 golf_cmfb
XCM2 vdd vss n2p n2n vcm gl2 icm2 golf_cmfb

* tank, 10.7 pF a side at both nodes; the drawn core adds about 0.7 pF of wiring and junctions
XC1p0 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 $ 1.78 pF unit
XC1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1p3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1p4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1p5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n0 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC1n5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p0 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p3 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p4 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2p5 n2p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n0 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n3 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n4 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XC2n5 n2n vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
.ends golf_core
