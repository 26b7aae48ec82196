* an element, included by a bench header, on which every transient stops at its first edge
vstuck stuck_in 0 dc 0 pulse(0 1 0 1n 1n 1u 2u)
bstuck stuck 0 i = 1e3*tanh(1e6*(v(stuck)-v(stuck_in)))*(1+1/(abs(v(stuck))+1e-30))
cstuck stuck 0 1p
