* golf_cmfb with a fet whose drain is on the sensed node and which no block of the split claims
.subckt golf_cmfb vdd vss senp senn vcm gl ib
XRP senp mid vss sky130_fd_pr__res_high_po_0p35 l=99.5
XRN senn mid vss sky130_fd_pr__res_high_po_0p35 l=99.5
XSTRAY senp vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends golf_cmfb
