* A small golf for the operating-point bench's netlist reading: one cell of each kind, a few devices
* each; segment switches (XW, XDS) on f5 and f6, the tail 4 fingers of 3/1 against a diode of 2.
.subckt golf vdd vss inp inn outp outn vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6
+ qcode0 qcode1
XBIAS vdd vss iref vcm ib1 golf_bias
XIN vdd vss inp inn n1p n1n gl1 ib1 fcode5 fcode6 golf_ota_in
XCORE vdd vss n1p n1n gl1 vcm ib1 fcode5 fcode6 qcode0 qcode1 golf_core
.ends golf

.subckt golf_bias vdd vss iref vcm ib1
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends golf_bias

.subckt golf_core vdd vss n1p n1n gl1 vcm ib1 fcode5 fcode6 qcode0 qcode1
XOTA1 vdd vss n1p n1n n2p n2n gl2 ib1 vcm fcode5 fcode6 golf_ota
XNR1 vdd vss n2p n2n inr1 qcode0 qcode1 golf_negr
XCM1 vdd vss n1p n1n vcm gl1 icm1 golf_cmfb
XC1p0 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
.ends golf_core

.subckt golf_ota vdd vss inp inn outp outn gl ib vcm fcode5 fcode6
XIb5 f5b fcode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XJb5 f5 f5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
XDt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2
XCM cmx ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
XCC icm vcm cmx vss sky130_fd_pr__nfet_01v8 w=0.5 l=5.36
XDC0 ntail vcm dx vss sky130_fd_pr__nfet_01v8 w=0.5 l=5.36
XDC1 ntail vcm dc1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=3
XDS1 dc1 f5 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 m=2
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=6.3 l=6 nf=6
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=6.3 l=6 nf=6
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=3.15 l=6 nf=3
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=3.15 l=6 nf=3
XW1 s1 f5 st vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=7.35 l=6 nf=7
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=7.35 l=6 nf=7
XW2 s2 f6 st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8
.ends golf_ota

.subckt golf_ota_in vdd vss inp inn outp outn gl ib fcode5 fcode6
XDt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=5
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=3 l=19 nf=6
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=3 l=19 nf=6
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3
XW1 s1 f5 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.75
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.75
.ends golf_ota_in

.subckt golf_negr vdd vss np nn ib qcode0 qcode1
XKb0 q0b qcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPc ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4
XPm nd ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4
XDn nd nd vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=4 nf=6
XQ0 sn qg0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4
XQ1 sn qg1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=2
XSQ0 nd q0 qg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDQ0 qg0 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa np nn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.76
.ends golf_negr

.subckt golf_cmfb vdd vss senp senn vcm gl ib
XRP senp mid vss sky130_fd_pr__res_high_po_0p35 l=99.5
XN1 fold mid tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=4
XPG dk gl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2
.ends golf_cmfb
