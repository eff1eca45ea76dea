.subckt selpull test_sel0 test_sel1 vdig gnd

* open-pin pull-downs
* w=0.15u l=20u: an open pin reaches 0.1 vdig only with 140 nA injected at ss, 125 C, 1.08 V, ten times
* the 15 nA that the decoder inputs and the device's own gate leak into it, and a pin driven to vdig
* draws at most 2.1 uA (ff, -40 C, 1.32 V)
xm0 test_sel0 vdig gnd gnd sg13_lv_nmos w=0.15u l=20u ng=1
xm1 test_sel1 vdig gnd gnd sg13_lv_nmos w=0.15u l=20u ng=1

.ends
