.subckt snowlark_core rf_in gate base col1 in2 emit1 sup1 col2 emit2 out2 rf_out sup2 vcc vbias test_out en1 en2 gnd

* rf pin protection, inside each match
xesd_in rf_in vcc gnd rf_esd
xesd_out rf_out vcc gnd rf_esd

* amplifier
xstage1 rf_in gate base col1 emit1 sup1 vcc bias1 test_out en1 gnd lna_stage1
xstage2 in2 col2 emit2 out2 rf_out sup2 vcc bias2 test_out en2 gnd lna_stage2

* bias
xbias vbias bias1 bias2 gnd bias

.ends
