matched 3 dB tee pad, noise figure
* a resistor's temp= acts on its noise as an offset from 27 C in ngspice-45, so dtemp against .temp is used
.temp 27
.param tpad=16.85
vin src 0 dc 0 ac 1
rs src in 50 dtemp=-10.15
r1 in mid 8.5786 dtemp={tpad-27}
r2 mid 0 141.42 dtemp={tpad-27}
r3 mid out 8.5786 dtemp={tpad-27}
rl out 0 50 noisy=0
.noise v(out) vin lin 3 9e9 11e9
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
