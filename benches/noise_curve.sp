snowlark noise figure from 8 to 12 GHz
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100

* the source resistor is silent and its 290 K noise is added by the post script, so the source sits at
* exactly 290 K at every bench temperature; the load is silent too
vin src 0 dc 0 ac 1
rsource src rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
noise v(rf_out) vin lin 41 8e9 12e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
