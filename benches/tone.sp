snowlark 10 GHz tone gain from the operating point
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100

* -40 dBm available from 50 ohm
.param ptone=-40
vtone emf 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(ptone/10))} 10e9)
rsource emf rf_in 50
rload rf_out 0 50

.save v(emf) v(rf_out)
.control
tran 2.5p 3n 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(emf) v(rf_out)
.endc
.end
