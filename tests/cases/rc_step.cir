rc low-pass with a step and an adjustable bias
vbias bias 0 dc 0
vstep in bias dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
* tau 1 us, corner 159.155 kHz
c1 out 0 1n
.end
