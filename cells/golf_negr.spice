* golf_negr: cross-coupled NMOS negative conductance with a qcode tail DAC
* The node's loads supply the DAC current through the CMFB: PMOS legs on the gate line added
* output conductance that cost Q at 1.62 V.
.subckt golf_negr vdd vss np nn ib qcode0 qcode1 qcode2 qcode3 qcode4

* code buffers
XKb0 q0b qcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKt0 q0b qcode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb0 q0 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLt0 q0 q0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKb1 q1b qcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKt1 q1b qcode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb1 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLt1 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKb2 q2b qcode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKt2 q2b qcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb2 q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLt2 q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKb3 q3b qcode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKt3 q3b qcode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb3 q3 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLt3 q3 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKb4 q4b qcode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKt4 q4b qcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLb4 q4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLt4 q4 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* turnaround of the tail copy from the OTA into the DAC diode, 1:1
XPc ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ about 1.5 uA, one tail finger
XPm nd ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=4 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ matches XPc
XDn nd nd vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=4 nf=6 ad=2.9232 as=2.9232 pd=23.64 ps=23.64 $ 6 DAC fingers, full scale 5.2x the copy

* tail DAC, one finger 1/6 of the copy; fingers four times the minimum width keep the DAC
* out of triode at qcode 31, slow and cold
XQ0 sn qg0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one finger
XQ1 sn qg1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=2 ad=0.9744 as=0.9744 pd=7.88 ps=7.88 $ two fingers
XQ2 sn qg2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=4 nf=4 ad=1.9488 as=1.9488 pd=15.76 ps=15.76 $ four fingers
XQ3 sn qg3 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=3.8976 as=3.8976 pd=31.52 ps=31.52 $ eight fingers
XQ4 sn qg4 vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=4 nf=16 ad=7.7952 as=7.7952 pd=63.04 ps=63.04 $ sixteen fingers
XSQ0 nd q0 qg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQ0 qg0 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ1 nd q1 qg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQ1 qg1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ2 nd q2 qg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQ2 qg2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ3 nd q3 qg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQ3 qg3 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ4 nd q4 qg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDQ4 qg4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair, about 1 uA and 5 uS a device at mid code
XNa np nn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.76 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for a small gm at a high overdrive
XNb nn np sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.76 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XNa

.ends golf_negr
