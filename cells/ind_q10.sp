.subckt ind_q10 a b l=1n

* series loss fixed at its 10 GHz value, q = 10
l1 a mid {l}
r1 mid b {2*3.14159265*10e9*l/10}

.ends
