.subckt testsel test_sel0 test_sel1 en1 en2 vdig gnd

* en1 for 01, en2 for 10
* nor2b_1: each output drives one switch gate of 13 to 20 fF, static, far below the cell's 0.3 pF limit
xen1 en1 test_sel1 test_sel0 vdig gnd sg13g2_nor2b_1
xen2 en2 test_sel0 test_sel1 vdig gnd sg13g2_nor2b_1

.ends
