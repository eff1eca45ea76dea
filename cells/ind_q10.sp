.subckt ind_q10 a b l=1n law=0

* three loss laws, each q = 10 and l within 1% at 10 GHz; law 0 is the default of every locked row
*   law 0, series r fixed at its 10 GHz value      q 1.0, 4.0, 10.0, 20.0, 40.0 at 1, 4, 10, 20, 40 GHz
*   law 1, spiral, skin-effect section             q 2.1, 7.0, 10.2, 9.9, 10.9
*   law 2, q held near 10 from 2 to 40 GHz         q 7.3, 10.0, 10.1, 10.0, 10.1
* l1 and r1 in series with two parallel r-l sections; a section that a law leaves unused is its
* inductor alone, with 1 Gohm across it
.param l1 = {law == 1 ? 0.8638*l : law == 2 ? 0.8412*l : 0.8*l}
.param r1 = {law == 1 ? 3.075e9*l : law == 2 ? 0.7779e9*l : 6.2832e9*l}
.param l2 = {law == 1 ? 0.1542*l : law == 2 ? 0.1248*l : 0.1*l}
.param r2 = {law == 1 ? 26.70e9*l : law == 2 ? 4.164e9*l : 1e9}
.param l3 = {law == 1 ? 1e-3*l : law == 2 ? 0.1408*l : 0.1*l}
.param r3 = {law == 2 ? 32.86e9*l : 1e9}

l1 a n1 {l1}
r1 n1 n2 {r1}
l2 n2 n3 {l2}
r2 n2 n3 {r2}
l3 n3 b {l3}
r3 n3 b {r3}

.ends
