* golf_core instantiates golf_negr, which this netlist does not define
.subckt golf vdd vss n1p n1n
XCORE vdd vss n1p n1n golf_core
.ends golf

.subckt golf_core vdd vss n1p n1n
XNR1 vdd vss n1p n1n golf_negr
XC1p0 n1p vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
.ends golf_core
