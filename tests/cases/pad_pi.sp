asymmetric resistive pi pad, s-parameters
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 0 100
r2 p1 p2 50
r3 p2 0 200
.control
sp lin 400 0.1e9 40e9
let Rbase = 50
wrs2p pad_pi.s2p
.endc
.end
