parallel rlc tank at 2 MHz with a negative conductance set by vq
iin 0 out dc 0 ac 1
* native Q 5
rtank out 0 397.887
ltank out 0 6.332574u
ctank out 0 1n
* conductance -v(ctl) siemens, so vq 1.256637m gives Q 10 and 3.769911m gives Q -10
vq ctl 0 dc 0
bneg out 0 i = -v(ctl)*v(out)
.end
