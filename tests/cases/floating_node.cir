current into a capacitor with no dc path
i1 0 a dc 1m
c1 a 0 1n
r1 a b 1k
c2 b 0 1n
.end
