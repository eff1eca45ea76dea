snowlark s21 shift from the test mux
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

.param pick0=0 pick1=0
vsel0 sel0_drv 0 dc {vdig*pick0}
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc {vdig*pick1}
rsel1 sel1_drv test_sel1 100

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50
sp lin 21 9e9 11e9
wrs2p mux0.s2p

alterparam pick0=1
reset
sp lin 21 9e9 11e9
wrs2p mux1.s2p

alterparam pick0=0
alterparam pick1=1
reset
sp lin 21 9e9 11e9
wrs2p mux2.s2p
.endc
.end
