snowlark two-tone intermodulation at 10 GHz, whole circuit
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100

* two tones of ptone dBm each, available from 50 ohm, 100 MHz apart so a 10 ns window holds whole periods of both
.param ptone=-30
.param amplitude={sqrt(8*50*1e-3*10**(ptone/10))}
vtone1 emf mid dc 0 sin(0 {amplitude} 10e9)
vtone2 mid 0 dc 0 sin(0 {amplitude} 10.1e9)
rsource emf rf_in 50
rload rf_out 0 50

.save v(emf) v(rf_out)
.control
tran 2.5p 12n 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(emf) v(rf_out)
.endc
.end
