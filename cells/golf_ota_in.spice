* golf_ota_in: input OTA, the gyrator OTA's structure at about a tenth of its gm
.subckt golf_ota_in vdd vss inp inn outp outn gl ib fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6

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
XIb6 f6b fcode6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt6 f6b fcode6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb6 f6 f6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt6 f6 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode, 1.25 uA from ib
XPref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=23.52 l=1 nf=28 ad=6.8208 as=6.8208 pd=63.28 ps=63.28 $ 28 fingers of 0.84/1

* fine DAC into the tail diode, 1.96 uA x (1 + fine/44)
XPmain ntail ib vdd vdd sky130_fd_pr__pfet_01v8 w=36.96 l=1 nf=44 ad=10.7184 as=10.7184 pd=99.44 ps=99.44 $ 44 fingers, 1.96 uA
XPf0 ntail pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one finger, a 1/44 step
XPf1 ntail pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ two fingers
XPf2 ntail pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=1 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04 $ four fingers
XPf3 ntail pg3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08 $ eight fingers
XPf4 ntail pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=1 nf=16 ad=3.8976 as=3.8976 pd=36.16 ps=36.16 $ sixteen fingers

* fine leg gates: pass to ib when set, pull to vdd when clear
XSf0 ib f0 pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf0 pg0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf1 ib f1 pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf1 pg1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf2 ib f2 pg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf2 pg2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf3 ib f3 pg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf3 pg3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSf4 ib f4 pg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf4 pg4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail diode, two fingers
XDt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 0.98 uA a finger at fine 0

* tail, one for every width
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 5 fingers, an eleventh of the gyrator tail

* pair, six units always on
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=3 l=19 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ units of 0.5/19, gm for 0 dB at the buffered output
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=3 l=19 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ units of 0.5/19, gm for 0 dB at the buffered output

* three more units with fcode5, seven with fcode6, each switched at its common source
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ three units
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ three units
XW1 s1 f5 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ seven units
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ seven units
XW2 s2 f6 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
