transient that can not converge past the first edge
vin in 0 dc 0 pulse(0 1 0 1n 1n 1u 2u)
bsharp out 0 i = 1e3*tanh(1e6*(v(out)-v(in)))*(1+1/(abs(v(out))+1e-30))
c1 out 0 1p
.end
