* golf_ota_in: input OTA, the gyrator OTA's structure at about a tenth of its gm
.subckt golf_ota_in vdd vss inp inn outp outn gl ib fcode0 fcode1 fcode2 fcode3 fcode4 fcode5

* code buffers
XIb0 f0b fcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt0 f0b fcode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb0 f0 f0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt0 f0 f0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1 f1b fcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt1 f1b fcode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb1 f1 f1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt1 f1 f1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2 f2b fcode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt2 f2b fcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb2 f2 f2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt2 f2 f2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb3 f3b fcode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt3 f3b fcode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb3 f3 f3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt3 f3 f3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb4 f4b fcode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt4 f4b fcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb4 f4 f4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt4 f4 f4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb5 f5b fcode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt5 f5b fcode5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb5 f5 f5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt5 f5 f5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode, 2.5 uA from ib
XPref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=23.52 l=2 nf=28 ad=6.8208 as=6.8208 pd=63.28 ps=63.28 $ 28 fingers of 0.84/2

* fine DAC into the tail diode, 2.0 uA x (1 + fine/22)
XPmain ntail ib vdd vdd sky130_fd_pr__pfet_01v8 w=18.48 l=2 nf=22 ad=5.3592 as=5.3592 pd=49.72 ps=49.72 $ 22 fingers, 2.0 uA
XPf0 ntail pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one finger, a 1/22 step
XPf1 ntail pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=2 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ two fingers
XPf2 ntail pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=2 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04 $ four fingers
XPf3 ntail pg3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=2 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08 $ eight fingers

* fine leg gates: pass to ib when set, pull to vdd when clear
XSf0 ib f0 pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf0 pg0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf1 ib f1 pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf1 pg1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf2 ib f2 pg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf2 pg2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf3 ib f3 pg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf3 pg3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail diode, two fingers
XDt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 1.0 uA a finger at fine 0

* tail, one for every width
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 5 fingers, an eleventh of the gyrator tail

* pair, six units always on
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=2.52 l=16 nf=6 ad=0.7308 as=0.7308 pd=8.52 ps=8.52 $ units of 0.42/16, gm for 0 dB at the buffered output
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=2.52 l=16 nf=6 ad=0.7308 as=0.7308 pd=8.52 ps=8.52 $ units of 0.42/16, gm for 0 dB at the buffered output

* three more units with fcode4, seven with fcode5, each switched at its common source
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=16 nf=3 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ three units
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=16 nf=3 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ three units
XW1 s1 f4 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=2.94 l=16 nf=7 ad=0.8526 as=0.8526 pd=9.94 ps=9.94 $ seven units
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=2.94 l=16 nf=7 ad=0.8526 as=0.8526 pd=9.94 ps=9.94 $ seven units
XW2 s2 f5 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads on the node's gate line, fingers of the CMFB's gate-line diode
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one gate-line finger, longer for 0.76 of its current
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one gate-line finger, longer for 0.76 of its current

* wire loads
Cwop outp vss 10f
Cwon outn vss 10f
Cwip inp vss 10f
Cwin inn vss 10f
Cwtl ntail vss 10f
Cwgl gl vss 10f
Cwst st vss 10f
.ends golf_ota_in
