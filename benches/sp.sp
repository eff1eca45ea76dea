snowlark s-parameters, 0.1 to 40 GHz
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

* static select from a vdig-level driver
vsel0 sel0_drv 0 dc {vdig*sel0}
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc {vdig*sel1}
rsel1 sel1_drv test_sel1 100

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* interstage cut: a second copy with stage 1 output and stage 2 input on ports 3 and 4
* the copy has rails of its own, because its decoupling on the shared rails hid a loop through the
* supply nodes of the amplifier under test
vcut_vcc cut_vcc_pad 0 dc {vdd}
rcut_vcc cut_vcc_pad cut_vcc_grid 0.5
lcut_vcc cut_vcc_grid cut_vcc {lgrid}
vcut_vbias cut_vbias_pad 0 dc {vbias}
rcut_vbias cut_vbias_pad cut_vbias_grid 0.5
lcut_vbias cut_vbias_grid cut_vbias {lgrid}
vcut_vdig cut_vdig_pad 0 dc {vdig}
rcut_vdig cut_vdig_pad cut_vdig_grid 0.5
lcut_vdig cut_vdig_grid cut_vdig {lgrid}
vcut_force cut_force_pad 0 dc {vdd}
rcut_force cut_force_pad cut_test_out 1
vcut_sel0 cut_sel0_drv 0 dc {vdig*sel0}
rcut_sel0 cut_sel0_drv cut_sel0 100
vcut_sel1 cut_sel1_drv 0 dc {vdig*sel1}
rcut_sel1 cut_sel1_drv cut_sel1 100
xcut cut_in cut_out cut_col1 cut_col2_in cut_vcc cut_vbias cut_test_out cut_en1 cut_en2 0 snowlark_rf
xcut_pad_in cut_in 0 rf_pad
xcut_pad_out cut_out 0 rf_pad
xcut_select cut_sel0 cut_sel1 cut_en1 cut_en2 cut_en3 cut_vdig 0 testsel
rcut_in cut_in 0 50
rcut_out cut_out 0 50
* the bench's own dc block keeps port 3 off the collector bias
cblock3 cut_col1 cut_port3 10n
vport3 cut_port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 cut_col2_in 0 dc 0 ac 1 portnum 4 z0 50

.control
* newton's step first, with gmin and source stepping and the transient behind it, because gmin stepping
* first met the self-heating nan twice with the flat-q law at twice its q (design notes, Operating point)
optran 1 1 1 100n 10u 0
sp lin 400 0.1e9 40e9
let Rbase = 50
wrs2p sp.s2p
set wr_singlescale
set wr_vecnames
wrdata cut.txt s_3_3 s_4_4
.endc
.end
