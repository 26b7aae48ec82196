* golf_bias: cascode mirror bank and vcm replica

.subckt golf_bias vdd vss iref vcm ib_ota1 ib_ota2 ib_otain ib_bufp ib_bufn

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

* replica feed mirror, 5 to 6 (2.5 uA in, 3.0 uA out)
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

* vcm replica
* Pair device at the gyrator pairs' current per W/L near the middle of the fine code (W/L 1/8 at
* 3.0 uA). The tail drop of 0.15 V keeps the wide tail legs saturated and leaves the PMOS
* loads their headroom at ss_hot.
xrep_pair vcm vcm replica_tail vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica tail: 50.5 kohm at 3.0 uA, 0.15 V; 1.41 um wide so the poly width corners move it by
* under 2%. A resistor because a saturated tail leg under a current-fed diode has no defined vds.
xres_tail replica_tail vss vss sky130_fd_pr__res_high_po w=1.41 l=218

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
