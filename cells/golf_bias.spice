* golf_bias: cascode mirror bank and vcm replica

.subckt golf_bias vdd vss iref vcm ib_ota1 ib_ota2 ib_otain ib_bufp ib_bufn fcode4 fcode5

* reference branch, self-biased wide-swing cascode
* iref drops 0.18 V across the resistor, so the cascode gates (iref) sit that far above
* the mirror gates and every bottom leg works at a vds of about 0.15-0.20 V.
* 17.9 kohm, 0.69 um wide to keep the corner shift of the drop small
xres_ref iref mirror_gate vss sky130_fd_pr__res_high_po w=0.69 l=36.8
* cascodes: four units, 2.5 uA each, weak inversion for a low vdsat
xcas_ref1 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_ref2 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_ref3 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_ref4 mirror_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror units: four, 2.5 uA each, 128 um2 each for about 0.3 mV sigma of vt
xmir_ref1 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir_ref2 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir_ref3 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir_ref4 ref_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference sinks, one unit each (2.5 uA)
* cascode w=10 l=1 and mirror unit w=16 l=8, the same as in the reference branch
xcas_ota1 ib_ota1 iref mid_ota1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_ota1 mid_ota1 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_ota2 ib_ota2 iref mid_ota2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_ota2 mid_ota2 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_otain ib_otain iref mid_otain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_otain mid_otain mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output follower sinks, three units (7.5 uA) a side
xcas_bufp1 ib_bufp iref mid_bufp1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufp1 mid_bufp1 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_bufp2 ib_bufp iref mid_bufp2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufp2 mid_bufp2 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_bufp3 ib_bufp iref mid_bufp3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufp3 mid_bufp3 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_bufn1 ib_bufn iref mid_bufn1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufn1 mid_bufn1 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_bufn2 ib_bufn iref mid_bufn2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufn2 mid_bufn2 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas_bufn3 ib_bufn iref mid_bufn3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_bufn3 mid_bufn3 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica feed sink (2.5 uA), same unit
xcas_feed pmos_gate iref mid_feed vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmir_feed mid_feed mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica feed mirror, 5 to 12 (2.5 uA in, 6.0 uA out)
* PMOS units w=5 l=4, 0.5 uA each. With the output at vcm the vsd is only 0.38 V at 1.62 V;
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
xinv4 f4b fcode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p f4b fcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4 f4 f4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p f4 f4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5 f5b fcode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p f5b fcode5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf5 f5 f5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5p f5 f5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vcm replica
* A scaled copy of one side of a gyrator pair, switched in width by the same bits, at the pair's current
* per unit for the middle of the fine code. Its gate-source voltage follows the pair's at the chosen
* width, so the tail under the real pair keeps its drop at every corner.
xrep0 vcm vcm replica_tail vss sky130_fd_pr__nfet_01v8 w=2.52 l=14.5 nf=6 ad=0.7308 as=0.7308 pd=8.52 ps=8.52 $ six units of 0.42/14.5, about 1/6 of the pair unit's W/L
xrep1 vcm vcm rs1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=14.5 nf=3 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ three units
xrsw1 rs1 f4 replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep2 vcm vcm rs2 vss sky130_fd_pr__nfet_01v8 w=2.94 l=14.5 nf=7 ad=0.8526 as=0.8526 pd=9.94 ps=9.94 $ seven units
xrsw2 rs2 f5 replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica tail: 25 kohm at 6.0 uA, 0.15 V; 1.41 um wide so the poly width corners move it by
* under 2%. A resistor because a saturated tail leg under a current-fed diode has no defined vds.
xres_tail replica_tail vss vss sky130_fd_pr__res_high_po w=1.41 l=108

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
