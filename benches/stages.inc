* both stages between their neighbours: input match, real bias block, inductors, output match
* into rf_out, rails through the chip grid
.param lgrid=0.3n law=0 lret=1
vvcc vcc_pad 0 dc {vdd}
rgrid_vcc vcc_pad vcc_grid 0.5
lgrid_vcc vcc_grid vcc {lgrid}
vvbias vbias_pad 0 dc {vbias}
rgrid_vbias vbias_pad vbias_grid 0.5
lgrid_vbias vbias_grid vbias {lgrid}

* replicas deselected from a vdig-level driver, tester holding test_out at the collector rail
vselect select 0 dc 0
rselect1 select en1 100
rselect2 select en2 100
vforce force_pad 0 dc {vdd}
rforce force_pad test_out 1

xbias vbias bias1 bias2 0 bias
xstage1 rf_in gate base col1 emit1 sup1 vcc bias1 test_out en1 0 lna_stage1
xlg gate base ind_q10 l=1.62n law={law}
xle le_top 0 ind_q10 l={0.187n-27.3p} law={law}
lret1 emit1 le_top {lret*27.3p}
xlc1 col1 sup1 ind_q10 l=0.3n law={law}
xstage2 col1 col2 emit2 out2 sup2 vcc bias2 test_out en2 0 lna_stage2
lret2 emit2 0 {lret*27.2p}
xlc2 col2 sup2 ind_q10 l=0.66n law={law}
xlo out2 rf_out ind_q10 l=0.59n law={law}
xcsh rf_out 0 cap_cmim w=6.7u l=6.7u

