* golf_buf: source followers that keep the ADC's sampling capacitors off the tank
.subckt golf_buf vdd vss inp inn outp outn

* followers, sinks in golf_bias
XFp vdd inp outp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, gm about 100 uS at 5 uA
XFn vdd inn outn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, gm about 100 uS at 5 uA

* wire loads
Cwop outp vss 10f
Cwon outn vss 10f
.ends golf_buf
