* Behavioural stand-ins for golf's leaf cells, wired by cells/golf.spice: a gyrator tank at 2 MHz
* with 10 pF a side, whose differential loss at node 1 is tank_conductance (siemens, small signal)
* plus a cubic term that limits an oscillation to a few hundred mV; Q = 125.66u / tank_conductance.
* node_offset (amperes) flows out of n1p into n1n and holds -node_offset / 62.832u across node 2.
* Node 2's common mode follows vcm with a time constant of 10p / common_conductance. With mismatch
* on, the followers add 0.5 mV a side. The header sets mc_mm_switch, tank_conductance, node_offset
* and common_conductance.

.subckt golf_bias vdd vss iref vcm ib_ota1 ib_ota2 ib_otain ib_bufp ib_bufn fcode6 fcode7
bvcm vcm vss v = 0.5*v(vdd)
riref iref vss 10k
rota1 ib_ota1 vss 1meg
rota2 ib_ota2 vss 1meg
rotain ib_otain vss 1meg
.ends golf_bias

* a tenth of the gyrator's gm, so the gain at f0 is 1 at Q 10
.subckt golf_ota_in vdd vss inp inn outp outn gl ib vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7
bp vss outp i = 6.2832e-6*(v(inp)-v(inn))
bn vss outn i = -6.2832e-6*(v(inp)-v(inn))
rgl gl vss 1meg
.ends golf_ota_in

.subckt golf_core vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4
c1p n1p vss 10p
c1n n1n vss 10p
c2p n2p vss 10p
c2n n2n vss 10p
* gyrator, 125.66 uS differential
b21p vss n2p i = 62.832e-6*(v(n1p)-v(n1n))
b21n vss n2n i = -62.832e-6*(v(n1p)-v(n1n))
b12p vss n1p i = -62.832e-6*(v(n2p)-v(n2n))
b12n vss n1n i = 62.832e-6*(v(n2p)-v(n2n))
* common modes held at vcm
b1cp vss n1p i = 100e-6*(v(vcm)-(v(n1p)+v(n1n))/2)
b1cn vss n1n i = 100e-6*(v(vcm)-(v(n1p)+v(n1n))/2)
b2cp vss n2p i = {common_conductance}*(v(vcm)-(v(n2p)+v(n2n))/2)
b2cn vss n2n i = {common_conductance}*(v(vcm)-(v(n2p)+v(n2n))/2)
* differential loss at node 1
b1lp vss n1p i = -({tank_conductance}*(v(n1p)-v(n1n))+100e-6*(v(n1p)-v(n1n))^3)/2
b1ln vss n1n i = ({tank_conductance}*(v(n1p)-v(n1n))+100e-6*(v(n1p)-v(n1n))^3)/2
ioffset n1p n1n dc {node_offset}
rgl gl1 vss 1meg
.ends golf_core

.subckt golf_buf vdd vss inp inn outp outn
bp outp vss v = v(inp)-0.5+{mc_mm_switch*0.5e-3}
bn outn vss v = v(inn)-0.5-{mc_mm_switch*0.5e-3}
.ends golf_buf
