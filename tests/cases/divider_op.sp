operating-point currents of a divider, written as startup_op.txt
v1 a 0 dc 1
r1 a 0 1k
r2 a 0 2k
.control
op
let i1op = v(a)/1k
let i2op = v(a)/2k
set wr_singlescale
set wr_vecnames
wrdata divider_op.txt i1op i2op
.endc
.end
