deck that calls a subcircuit it does not define
vin in 0 dc 1
r1 in out 1k
x1 out 0 missing_cell
.end
