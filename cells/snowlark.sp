.subckt snowlark rf_in rf_out vcc vbias vdig test_sel0 test_sel1 test_out gnd

xcore rf_in gate base col1 emit1 sup1 col2 gnd out2 rf_out sup2 vcc vbias test_out en1 en2 gnd snowlark_core

* lumped inductors, outside the drawn core
xlg gate base ind_q10 l=1.42n law={law}
xle emit1 gnd ind_q10 l=0.187n law={law}
xlc1 col1 sup1 ind_q10 l=0.5n law={law}
xlc2 col2 sup2 ind_q10 l=0.66n law={law}
xlo out2 rf_out ind_q10 l=0.59n law={law}

* test mux select
xselect test_sel0 test_sel1 en1 en2 vdig gnd testsel
xpull test_sel0 test_sel1 vdig gnd selpull

.ends
