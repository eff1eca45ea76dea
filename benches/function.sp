snowlark whole circuit: start-up, select sequence and tone bursts
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc
.param ramped=1
.include benches/function_tone.inc

* select sequence 00, 01, 10, 11 from a vdig-level driver with 100 ps edges
vsel0 sel0_drv 0 dc 0 pwl(0 0 2u 0 2.0001u {vdig} 2.2u {vdig} 2.2001u 0 2.4u 0 2.4001u {vdig})
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0 pwl(0 0 2.2u 0 2.2001u {vdig})
rsel1 sel1_drv test_sel1 100

rsource emf rf_in 50
rload rf_out 0 50

.option method=gear reltol=1e-4
.save v(emf) v(rf_out)
.control
tran 1n 2.51u 0 1n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(emf) v(rf_out)
.endc
.end
