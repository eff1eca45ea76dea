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
xcut_stage1 cut_in cut_gate cut_base cut_col1 cut_emit1 cut_sup1 vcc cut_bias1 test_out cut_en1 0 lna_stage1
xcut_stage2 cut_col2_in cut_col2 cut_out2 cut_sup2 vcc cut_bias2 test_out cut_en2 0 lna_stage2
xcut_csh cut_out 0 cap_cmim w=8.2u l=8.2u
xcut_bias vbias cut_bias1 cut_bias2 0 bias
xcut_lg cut_gate cut_base ind_q10 l=1.9n
xcut_le cut_emit1 0 ind_q10 l=0.243n
xcut_lc1 cut_col1 cut_sup1 ind_q10 l=0.45n
xcut_lc2 cut_col2 cut_sup2 ind_q10 l=0.55n
xcut_lo cut_out2 cut_out ind_q10 l=0.55n
xcut_select test_sel0 test_sel1 cut_en1 cut_en2 vdig 0 testsel
rcut_in cut_in 0 50
rcut_out cut_out 0 50
* the bench's own dc block keeps port 3 off the collector bias
cblock3 cut_col1 cut_port3 10n
vport3 cut_port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 cut_col2_in 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 400 0.1e9 40e9
let Rbase = 50
wrs2p sp.s2p
set wr_singlescale
set wr_vecnames
wrdata cut.txt s_3_3 s_4_4
.endc
.end
