.subckt snowlark_core rf_in gate base col1 emit1 sup1 col2 emit2 out2 rf_out sup2 vcc vbias test_out en1 en2 gnd

* amplifier
xstage1 rf_in gate base col1 emit1 sup1 vcc bias1 test_out en1 gnd lna_stage1
xstage2 col1 col2 emit2 out2 sup2 vcc bias2 test_out en2 gnd lna_stage2

* output shunt arm
xcsh rf_out gnd cap_cmim w=6.7u l=6.7u

* bias
xbias vbias bias1 bias2 gnd bias

.ends
