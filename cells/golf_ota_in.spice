* golf_ota_in: input OTA, the gyrator OTA's structure at about a tenth of its gm
.subckt golf_ota_in vdd vss inp inn outp outn gl ib vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7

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
XIb7 f7b fcode7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIt7 f7b fcode7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XJb7 f7 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJt7 f7 f7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level decode: segment 1 on at levels 1 to 3 (f6 or f7), segment 2 at 2 and 3 (f7),
* segment 3 at level 3 (f6 and f7)
XNt1a t1 f6b nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of the complements
XNt1b nt1 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPt1a t1 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPt1b t1 f7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNt3a t3 f6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of the complements
XNt3b t3 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPt3a pt3 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPt3b t3 f7b pt3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode, 1.25 uA from ib
XPref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=47.04 l=1 nf=56 ad=13.6416 as=13.6416 pd=126.56 ps=126.56 $ 56 fingers of 0.84/1, 22 nA each

* fine DAC into the tail diode, 1.96 uA x (1 + fine/88)
XPmain ntail ib vdd vdd sky130_fd_pr__pfet_01v8 w=73.92 l=1 nf=88 ad=21.4368 as=21.4368 pd=198.88 ps=198.88 $ 88 fingers, 1.96 uA
XPf0 ntail pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one finger, a 1/88 step
XPf1 ntail pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ two fingers
XPf2 ntail pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=1 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04 $ four fingers
XPf3 ntail pg3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08 $ eight fingers
XPf4 ntail pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=1 nf=16 ad=3.8976 as=3.8976 pd=36.16 ps=36.16 $ sixteen fingers
XPf5 ntail pg5 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=1 nf=32 ad=7.7952 as=7.7952 pd=72.32 ps=72.32 $ thirty-two fingers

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
XSf5 ib f5 pg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUf5 pg5 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail diode, its drain held at the tail's vds
* XDC copies the pair's common source: segments at the pair's W/L per uA, gates on vcm and
* switched with the pair's, so the diode's drain sits at st, where the tail's drain is.
XDt dx ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ two tail fingers, 0.98 uA each at fine 0
* The loop of XDt and XDC, with XDC's wide gate at its source, rang at 10 MHz at ss_hot on the top
* level and moved vcm by 40 mV; 55 fF across XDt damps it, and 0.2 pF leaves four times that.
XCM ntail dx sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, Miller across XDt
XDC0 ntail vcm dx vss sky130_fd_pr__nfet_01v8 w=1.899 l=20 ad=0.5507 as=0.5507 pd=4.378 ps=4.378 $ 9 half units
XDC1 ntail vcm dc1 vss sky130_fd_pr__nfet_01v8 w=1.477 l=20 ad=0.4283 as=0.4283 pd=3.534 ps=3.534 $ 7 half units
XDS1 dc1 t1 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 ntail vcm dc2 vss sky130_fd_pr__nfet_01v8 w=0.633 l=20 ad=0.1836 as=0.1836 pd=1.846 ps=1.846 $ 3 half units
XDS2 dc2 f7 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC3 ntail vcm dc3 vss sky130_fd_pr__nfet_01v8 w=2.321 l=20 ad=0.6731 as=0.6731 pd=5.222 ps=5.222 $ 11 half units
XDS3 dc3 t3 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, one for every width
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 5 fingers, an eleventh of the gyrator tail

* pair: the gyrator OTA's levels in half units of 0.5/38, each two 0.5/19 in series (the models end
* at L = 20); gm for 0 dB at the buffered output
XA0 outn inp ma0 vss sky130_fd_pr__nfet_01v8 w=4.5 l=19 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22 $ 9 half units
XA0s ma0 inp st vss sky130_fd_pr__nfet_01v8 w=4.5 l=19 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22
XB0 outp inn mb0 vss sky130_fd_pr__nfet_01v8 w=4.5 l=19 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22 $ 9 half units
XB0s mb0 inn st vss sky130_fd_pr__nfet_01v8 w=4.5 l=19 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22
XA1 outn inp ma1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ 7 half units
XA1s ma1 inp s1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06
XB1 outp inn mb1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ 7 half units
XB1s mb1 inn s1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=19 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06
XW1 s1 t1 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 outn inp ma2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ 3 half units
XA2s ma2 inp s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74
XB2 outp inn mb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ 3 half units
XB2s mb2 inn s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=19 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74
XW2 s2 f7 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 outn inp ma3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=19 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38 $ 11 half units
XA3s ma3 inp s3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=19 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38
XB3 outp inn mb3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=19 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38 $ 11 half units
XB3s mb3 inn s3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=19 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38
XW3 s3 t3 st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads on the node's gate line, fingers of the CMFB's gate-line diode
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.63 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one gate-line finger, longer for 0.76 of its current
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.63 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one gate-line finger, longer for 0.76 of its current

* wire loads
Cwop outp vss 10f
Cwon outn vss 10f
Cwip inp vss 10f
Cwin inn vss 10f
Cwtl ntail vss 10f
Cwgl gl vss 10f
Cwst st vss 10f
.ends golf_ota_in
