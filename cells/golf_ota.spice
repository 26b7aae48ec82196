* golf_ota: gyrator OTA, NMOS pair switched in width on a trimmed tail, PMOS current-source loads
.subckt golf_ota vdd vss inp inn outp outn gl ib ntail icm inr vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6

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

* copies of one tail finger for the CMFB bias and the negative-conductance DAC
* The tail works a little above its vdsat, where its current still moves with vds. A cascode at the
* pair's current density, its gate on vcm, holds each copy's drain near the tail's voltage, so the
* copies match the tail at every supply.
XCM cmx ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail finger
XCC icm vcm cmx vss sky130_fd_pr__nfet_01v8 w=0.5 l=5.36 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the pair's W/L per uA at the widest level, where the tail has the least drop
XCN cmn ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail finger
XCK inr vcm cmn vss sky130_fd_pr__nfet_01v8 w=0.5 l=5.36 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XCC

* tail, one for every width
XT st ntail vss vss sky130_fd_pr__nfet_01v8 w=168 l=1 nf=56 ad=48.72 as=48.72 pd=368.48 ps=368.48 $ 56 fingers, 55 to 94 uA over the fine code

* pair, six units always on; a unit is 1.05/6, so the width moves gm at a fixed current
XA0 outn inp st vss sky130_fd_pr__nfet_01v8 w=6.3 l=6 nf=6 ad=1.827 as=1.827 pd=16.08 ps=16.08 $ gm/Id about 3 at the design current, long against flicker noise
XB0 outp inn st vss sky130_fd_pr__nfet_01v8 w=6.3 l=6 nf=6 ad=1.827 as=1.827 pd=16.08 ps=16.08 $ gm/Id about 3 at the design current, long against flicker noise

* three more units with fcode5, seven with fcode6, each switched at its common source
XA1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=3.15 l=6 nf=3 ad=0.9135 as=0.9135 pd=8.04 ps=8.04 $ three units
XB1 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=3.15 l=6 nf=3 ad=0.9135 as=0.9135 pd=8.04 ps=8.04 $ three units
XW1 s1 f5 st vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at full current
XA2 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=7.35 l=6 nf=7 ad=2.1315 as=2.1315 pd=18.76 ps=18.76 $ seven units
XB2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=7.35 l=6 nf=7 ad=2.1315 as=2.1315 pd=18.76 ps=18.76 $ seven units
XW2 s2 f6 st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a few mV at full current

* loads on the node's gate line, fingers of the CMFB's gate-line diode
XLp outp gl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.33 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64 $ 8 fingers, as much overdrive as ss_cold leaves, against noise
XLn outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.33 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64 $ 8 fingers, as much overdrive as ss_cold leaves, against noise
.ends golf_ota
