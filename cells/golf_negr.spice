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
XDn nd nd vss vss sky130_fd_pr__nfet_01v8 w=23.52 l=2 nf=7 ad=6.8208 as=6.8208 pd=51.1 ps=51.1 $ 7 DAC fingers, full scale 4.4x the copy, for native Q 4 at 85 C

* tail DAC, one finger 1/7 of the copy
* Fingers of 3.36/2 keep the DAC's vdsat low enough for qcode 31 at 85 C, where the cross-coupled
* pair's vgs leaves its node lowest.
XQ0 sn qg0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ one finger
XQ1 sn qg1 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=2 nf=2 ad=1.9488 as=1.9488 pd=14.6 ps=14.6 $ two fingers
XQ2 sn qg2 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=2 nf=4 ad=3.8976 as=3.8976 pd=29.2 ps=29.2 $ four fingers
XQ3 sn qg3 vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=2 nf=8 ad=7.7952 as=7.7952 pd=58.4 ps=58.4 $ eight fingers
XQ4 sn qg4 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=2 nf=16 ad=15.5904 as=15.5904 pd=116.8 ps=116.8 $ sixteen fingers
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
* Its width trades the DAC's headroom at qcode 31 against IM3 at the trimmed codes: IM3 at tt
* (schematic) was -37.2 dBc at 0.5, -35.2 at 0.75 and -33.5 at 1.
XNa np nn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.76 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow for a high overdrive, against IM3
XNb nn np sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.76 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XNa

.ends golf_negr
