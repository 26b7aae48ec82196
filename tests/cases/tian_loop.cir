two-pole transconductance loop with a tian probe
vi x y dc 0 ac 1
ii 0 x dc 0 ac 0
* loading of the loop input
rin x 0 10k
g1 0 n1 x 0 1m
r1 n1 0 100k
* pole at 10 kHz
c1 n1 0 159.155p
g2 y 0 n1 0 0.2m
r2 y 0 10k
* pole at 1 MHz with rin and r2 in parallel
c2 y 0 31.831p
.end
