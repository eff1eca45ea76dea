rc low-pass driven by a 10 GHz tone
vemf emf 0 dc 0 sin(0 0.1 10e9)
rs emf in 50
c1 in 0 0.2p
r2 in out 10
rl out 0 50
.tran 2p 3n
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc_tone.txt v(emf) v(out)
.endc
.end
