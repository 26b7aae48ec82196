* golf: tunable 2 MHz gyrator band-pass filter
.subckt golf vdd vss inp inn outp outn vcm iref
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4

XBIAS vdd vss iref vcm ib_ota1 ib_ota2 ib_otain outp outn fcode6 fcode7 golf_bias
XIN vdd vss inp inn n1p n1n gl1 ib_otain vcm fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 golf_ota_in
XCORE vdd vss n1p n1n gl1 vcm ib_ota1 ib_ota2
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 qcode0 qcode1 qcode2 qcode3 qcode4 golf_core

* outputs buffered, so the ADC's sampling switch does not move f0
XBUF vdd vss n1p n1n outp outn golf_buf
.ends golf
