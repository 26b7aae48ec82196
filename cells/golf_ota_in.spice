* golf_ota_in: input OTA at a tenth of the gyrator gm, same segments and codes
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
XPref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=22.68 l=2 nf=27 ad=6.5772 as=6.5772 pd=61.02 ps=61.02 $ 27 fingers of 0.84/2, 2.5 uA

* fine DAC into the tail diode, 1.3 uA x (1 + fine/14)
XPmain ntail ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=2 nf=14 ad=3.4104 as=3.4104 pd=31.64 ps=31.64 $ 14 fingers, 1.3 uA
XPf0 ntail pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one finger, a 1/14 step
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

* tail diode
XDt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ three tail fingers, 1.3 uA at fine 0

* segment 0, four units, always on
XT0 s0 ntail vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ 4 units of two fingers, 0.87 uA a unit at fine 0
XA0 outn inp s0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=8.6 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ W/L and current for 0 dB at the buffered output, overdrive low for headroom
XB0 outp inn s0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=8.6 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ W/L and current for 0 dB at the buffered output, overdrive low for headroom
XLp0 outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=1.4 nf=4 ad=0.6264 as=0.6264 pd=6.64 ps=6.64 $ narrow fingers carry more, so longer to match the gate-line density
XLn0 outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=1.4 nf=4 ad=0.6264 as=0.6264 pd=6.64 ps=6.64 $ narrow fingers carry more, so longer to match the gate-line density

* segment 1, one unit, fcode4
XT1 s1 tg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ one unit
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
XLp1 outp lg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=1.4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ one unit
XLn1 outn lg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=1.4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ one unit
XST1 ntail f4 tg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDT1 tg1 f4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1 gl f4 lg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUL1 lg1 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment 2, two units, fcode5
XT2 s2 tg2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ two units
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.6 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two units
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.6 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two units
XLp2 outp lg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=1.4 nf=2 ad=0.3132 as=0.3132 pd=3.32 ps=3.32 $ two units
XLn2 outn lg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=1.4 nf=2 ad=0.3132 as=0.3132 pd=3.32 ps=3.32 $ two units
XST2 ntail f5 tg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDT2 tg2 f5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2 gl f5 lg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUL2 lg2 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwop outp vss 10f
Cwon outn vss 10f
Cwip inp vss 10f
Cwin inn vss 10f
Cwtl ntail vss 5f
Cwgl gl vss 5f
.ends golf_ota_in
