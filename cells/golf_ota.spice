* golf_ota: gyrator OTA, NMOS pair switched in width on a trimmed tail, PMOS current-source loads
.subckt golf_ota vdd vss inp inn outp outn gl ib ntail icm inr vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7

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
XPmain ncg ib vdd vdd sky130_fd_pr__pfet_01v8 w=73.92 l=1 nf=88 ad=21.4368 as=21.4368 pd=198.88 ps=198.88 $ 88 fingers, 1.96 uA
XPf0 ncg pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one finger, a 1/88 step
XPf1 ncg pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ two fingers
XPf2 ncg pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=1 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04 $ four fingers
XPf3 ncg pg3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1 nf=8 ad=1.9488 as=1.9488 pd=18.08 ps=18.08 $ eight fingers
XPf4 ncg pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=1 nf=16 ad=3.8976 as=3.8976 pd=36.16 ps=36.16 $ sixteen fingers
XPf5 ncg pg5 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=1 nf=32 ad=7.7952 as=7.7952 pd=72.32 ps=72.32 $ thirty-two fingers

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
XDC0 ntail vcm dx vss sky130_fd_pr__nfet_01v8 w=1.125 l=20 ad=0.3262 as=0.3262 pd=2.83 ps=2.83 $ 9 half units
XDC1 ntail vcm dc1 vss sky130_fd_pr__nfet_01v8 w=0.875 l=20 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 $ 7 half units
XDS1 dc1 t1 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 ntail vcm dc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3 half units at 4 W/L, the narrowest that the models hold
XDS2 dc2 f7 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC3 ntail vcm dc3 vss sky130_fd_pr__nfet_01v8 w=1.375 l=20 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ 11 half units
XDS3 dc3 t3 dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copies of one tail finger for the CMFB bias and the negative-conductance DAC
* The diode's current drops across XRDg, so the copies' cascodes sit a tail finger's vgs plus
* that drop above ground: the copies work near the tail's vds, and their cascodes keep their
* saturation at 1.55 V.
XRDg ncg ntail vss sky130_fd_pr__res_high_po_0p35 l=75 $ 75 kohm, 0.15 to 0.25 V over the fine code
XCM cmx ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail finger
XCC icm ncg cmx vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a tail finger's W/L, low vdsat
XCN cmn ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail finger
XCK inr ncg cmn vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XCC

* tail, one for every width
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=168 l=2 nf=56 ad=48.72 as=48.72 pd=368.48 ps=368.48 $ 56 fingers, 55 to 94 uA over the fine code

* pair: levels of 4.5, 8, 9.5 and 15 units of 1.05/6, in half units of 0.525/6; the width moves gm
* at a fixed current. Each segment is switched at its common source.
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=4.725 l=6 nf=9 ad=1.3702 as=1.3702 pd=14.67 ps=14.67 $ gm/Id about 3 at the design current, long against flicker noise
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=4.725 l=6 nf=9 ad=1.3702 as=1.3702 pd=14.67 ps=14.67 $ gm/Id about 3 at the design current, long against flicker noise
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=3.675 l=6 nf=7 ad=1.0657 as=1.0657 pd=11.41 ps=11.41 $ 7 half units
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=3.675 l=6 nf=7 ad=1.0657 as=1.0657 pd=11.41 ps=11.41 $ 7 half units
XW1 s1 t1 st vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at full current
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=1.575 l=6 nf=3 ad=0.4567 as=0.4567 pd=4.89 ps=4.89 $ 3 half units
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=1.575 l=6 nf=3 ad=0.4567 as=0.4567 pd=4.89 ps=4.89 $ 3 half units
XW2 s2 f7 st vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV at full current
XA3 outn inp s3 vss sky130_fd_pr__nfet_01v8 w=5.775 l=6 nf=11 ad=1.6747 as=1.6747 pd=17.93 ps=17.93 $ 11 half units
XB3 outp inn s3 vss sky130_fd_pr__nfet_01v8 w=5.775 l=6 nf=11 ad=1.6747 as=1.6747 pd=17.93 ps=17.93 $ 11 half units
XW3 s3 t3 st vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a few mV at full current

* loads on the node's gate line, fingers of the CMFB's gate-line diode
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ 8 fingers of 3/2, saturated at 1.62 V, -40 C on every level
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ 8 fingers of 3/2, saturated at 1.62 V, -40 C on every level
.ends golf_ota
