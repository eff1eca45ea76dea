transconductance stage into a 10 GHz tank, s-parameters and interstage cut
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rin p1 0 100
cin p1 0 0.1p
g1 p2 0 p1 0 0.04
rout p2 0 200
lout p2 0 1n
cout p2 0 0.25p
cf p1 p2 5f
* the same stage split at its tank for the cut
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
rout3 p3 0 200
lout3 p3 0 1n
cout3 p3 0 0.25p
rin4 p4 0 100
cin4 p4 0 0.1p
.control
sp lin 400 0.1e9 40e9
set wr_singlescale
set wr_vecnames
wrdata tank_amp_cut.txt s_3_3 s_4_4
let Rbase = 50
wrs2p tank_amp.s2p
.endc
.end
