* golf_bias: cascode mirror bank and vcm replica

.subckt golf_bias vdd vss iref vcm ib_ota1 ib_ota2 ib_otain ib_bufp ib_bufn fcode6 fcode7

* reference branch, self-biased wide-swing cascode
* iref drops 0.18 V across the resistor, so the cascode gates (iref) sit that far above
* the mirror gates and every bottom leg works at a vds of about 0.15-0.20 V.
* 17.9 kohm, 0.69 um wide to keep the corner shift of the drop small
xres_ref iref mirror_gate vss sky130_fd_pr__res_high_po w=0.69 l=36.8
* eight fingers of 1.25 uA: cascodes 5/1 in weak inversion for a low vdsat, mirrors 8/8
* (64 um2 each, about 0.4 mV sigma of vt)
xcas_ref1 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcas_ref2 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcas_ref3 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcas_ref4 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmir_ref1 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmir_ref2 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmir_ref3 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmir_ref4 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* reference sinks of the three OTAs, one finger each (1.25 uA)
xcas_ota1 ib_ota1 iref mid_ota1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmir_ota1 mid_ota1 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_ota2 ib_ota2 iref mid_ota2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmir_ota2 mid_ota2 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_otain ib_otain iref mid_otain vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmir_otain mid_otain mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output follower sinks, four fingers (5 uA) a side
xcas_bufp ib_bufp iref mid_bufp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmir_bufp mid_bufp mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xcas_bufn ib_bufn iref mid_bufn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmir_bufn mid_bufn mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* replica feed sink, one finger (1.25 uA)
xcas_feed pmos_gate iref mid_feed vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmir_feed mid_feed mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica feed mirror, 5 to 12 (1.25 uA in, 3.0 uA out)
* PMOS units w=5 l=4, 0.25 uA each. With the output at vcm the vsd is only 0.38 V at 1.62 V;
* of l=1 to 8, l=4 loses the least output current there (under 1%).
xpmos_diode1 pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_diode2 pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_diode3 pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_diode4 pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_diode5 pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed1 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed2 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed3 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed4 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed5 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed6 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed7 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed8 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed9 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed10 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed11 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmos_feed12 vcm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* code buffers
xinv6 f6b fcode6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6p f6b fcode6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf6 f6 f6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf6p f6 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv7 f7b fcode7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv7p f7b fcode7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf7 f7 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf7p f7 f7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vcm replica
* A scaled copy of one side of a gyrator pair, switched in width by the same decode, at the pair's
* current per unit for the middle of the fine code. Its gate-source voltage follows the pair's at the
* chosen width, so the tail under the real pair keeps its drop at every corner.
* Each half unit is four 0.5/17.15 devices in series, W/L 1/12 of the pair's half unit, in fingers of 0.5 um.

* level decode, as in golf_ota
xnt1a t1 f6b nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt1b nt1 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1a t1 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt1b t1 f7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt3a t3 f6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt3b t3 f7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3a pt3 f6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt3b t3 f7b pt3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xrep0a vcm vcm rm0a vss sky130_fd_pr__nfet_01v8 w=4.5 l=17.15 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22 $ 9 half units
xrep0b rm0a vcm rm0b vss sky130_fd_pr__nfet_01v8 w=4.5 l=17.15 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22
xrep0c rm0b vcm rm0c vss sky130_fd_pr__nfet_01v8 w=4.5 l=17.15 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22
xrep0d rm0c vcm replica_tail vss sky130_fd_pr__nfet_01v8 w=4.5 l=17.15 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22
xrep1a vcm vcm rm1a vss sky130_fd_pr__nfet_01v8 w=3.5 l=17.15 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ 7 half units
xrep1b rm1a vcm rm1b vss sky130_fd_pr__nfet_01v8 w=3.5 l=17.15 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06
xrep1c rm1b vcm rm1c vss sky130_fd_pr__nfet_01v8 w=3.5 l=17.15 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06
xrep1d rm1c vcm rs1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=17.15 nf=7 ad=1.015 as=1.015 pd=11.06 ps=11.06
xrsw1 rs1 t1 replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep2a vcm vcm rm2a vss sky130_fd_pr__nfet_01v8 w=1.5 l=17.15 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ 3 half units
xrep2b rm2a vcm rm2b vss sky130_fd_pr__nfet_01v8 w=1.5 l=17.15 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74
xrep2c rm2b vcm rm2c vss sky130_fd_pr__nfet_01v8 w=1.5 l=17.15 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74
xrep2d rm2c vcm rs2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=17.15 nf=3 ad=0.435 as=0.435 pd=4.74 ps=4.74
xrsw2 rs2 f7 replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep3a vcm vcm rm3a vss sky130_fd_pr__nfet_01v8 w=5.5 l=17.15 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38 $ 11 half units
xrep3b rm3a vcm rm3b vss sky130_fd_pr__nfet_01v8 w=5.5 l=17.15 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38
xrep3c rm3b vcm rm3c vss sky130_fd_pr__nfet_01v8 w=5.5 l=17.15 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38
xrep3d rm3c vcm rs3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=17.15 nf=11 ad=1.595 as=1.595 pd=17.38 ps=17.38
xrsw3 rs3 t3 replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica tail: 57 kohm at 3.0 uA, 0.17 V, which keeps the tails saturated at the trimmed codes and
* leaves the loads their headroom at 1.62 V, -40 C;
* 1.41 um wide so the poly width corners move it by under 2%. A resistor because a saturated tail leg under a current-fed diode has no defined vds.
xres_tail replica_tail vss vss sky130_fd_pr__res_high_po w=1.41 l=244.7

* wire loads
cw_mirror_gate mirror_gate vss 15f
cw_cascode_gate iref vss 15f
cw_pmos_gate pmos_gate vss 5f
cw_vcm vcm vss 10f
cw_replica_tail replica_tail vss 5f
cw_ota1 ib_ota1 vss 3f
cw_ota2 ib_ota2 vss 3f
cw_otain ib_otain vss 3f

.ends golf_bias
