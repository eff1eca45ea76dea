.subckt snowlark rf_in rf_out vcc vbias vdig test_sel0 test_sel1 test_out gnd

* amplifier with stage 1's output on stage 2's input
xrf rf_in rf_out col1 col1 vcc vbias test_out en1 en2 gnd snowlark_rf

* test mux select
* en3 stays open until the output detector is built
xselect test_sel0 test_sel1 en1 en2 en3 vdig gnd testsel
xpull test_sel0 test_sel1 vdig gnd selpull

.ends

.subckt snowlark_rf rf_in rf_out col1 in2 vcc vbias test_out en1 en2 gnd

xcore rf_in gate base col1 in2 emit1 sup1 col2 emit2 out2 rf_out sup2 vcc vbias test_out en1 en2 gnd snowlark_core

* lumped inductors, outside the drawn core
xlg gate base ind_q10 l=1.52n law={law} qs={qs}
xle le_top gnd ind_q10 l={0.15n-27.3p} law={law} qs={qs}
xlc1 col1 sup1 ind_q10 l=0.3n law={law} qs={qs}
xlc2 col2 sup2 ind_q10 l=0.58n law={law} qs={qs}
xlo out2 rf_out ind_q10 l=0.59n law={law} qs={qs}

* drawn emitter return of each stage, as estimated by make returns (scripts/return_inductance.py), times lret
* le is its total less lret1, so lret=1 keeps the total. ngspice takes lret=0 (0 H) as a short.
lret1 emit1 le_top {lret*27.3p}
lret2 emit2 gnd {lret*27.2p}

.ends
