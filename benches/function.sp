* GOLF function at the default codes: tones at 1, 2 and 3 MHz through 1 kohm into 2 pF
.include cells/golf_core.spice
.include cells/golf.spice

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 5u {vdd})
Iref vdd iref pwl(0 0 5u 10u)

* three tones of 20 mV differential each, from the end of the ramp, common mode from vcm
Ecm cm 0 vcm 0 1
V1p t1p cm sin(0 10m 1meg 5u)
V2p t2p t1p sin(0 10m 2meg 5u)
V3p ip t2p sin(0 10m 3meg 5u)
V1n t1n cm sin(0 -10m 1meg 5u)
V2n t2n t1n sin(0 -10m 2meg 5u)
V3n in t2n sin(0 -10m 3meg 5u)
Rsp ip inp 500
Rsn in inn 500

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* default codes: fcode 168 (level 2, fine 40), qcode 3, the trim at tt on the extracted core
Bf7 fcode7 0 v = v(vdd)
Vf6 fcode6 0 0
Bf5 fcode5 0 v = v(vdd)
Vf4 fcode4 0 0
Bf3 fcode3 0 v = v(vdd)
Vf2 fcode2 0 0
Vf1 fcode1 0 0
Vf0 fcode0 0 0
Vq4 qcode4 0 0
Vq3 qcode3 0 0
Vq2 qcode2 0 0
Bq1 qcode1 0 v = v(vdd)
Bq0 qcode0 0 v = v(vdd)

Xdut vdd 0 inp inn outp outn vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7
+ qcode0 qcode1 qcode2 qcode3 qcode4 golf

.control
save v(outp) v(outn)
tran 5n 25u 15u 5n
linearize v(outp) v(outn)

* tone amplitudes over 10 us, whole periods of all three
let last = length(time) - 2
let t = time[0,last]
let vd = v(outp)[0,last] - v(outn)[0,last]
let a1 = 2*sqrt(mean(vd*cos(2*pi*1e6*t))^2 + mean(vd*sin(2*pi*1e6*t))^2)
let a2 = 2*sqrt(mean(vd*cos(2*pi*2e6*t))^2 + mean(vd*sin(2*pi*2e6*t))^2)
let a3 = 2*sqrt(mean(vd*cos(2*pi*3e6*t))^2 + mean(vd*sin(2*pi*3e6*t))^2)
let low_db = db(a2/a1)
let high_db = db(a2/a3)
let rejection_db = (low_db + high_db - abs(low_db - high_db))/2
let tone2_mv = a2*1000
print low_db high_db tone2_mv rejection_db
.endc
.end
