* golf_core whose negative conductance names a cell that is not in the netlist
.subckt golf_core vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4
XNR1 vdd vss n2p n2n gl2 inr1 qcode0 qcode1 qcode2 qcode3 qcode4 golf_negr_old
.ends golf_core
