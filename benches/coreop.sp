snowlark bias core operating point without a nodeset
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

* copy of the ptat resistor on its own, for the intended current at this corner
vptat ptat_top 0 dc 0.1
xr_ptat1 ptat_top ptat_mid 0 rppd w=2u l=10u
xr_ptat2 ptat_mid 0 0 rppd w=2u l=10u
btemp temp_c 0 v=temper

.control
* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state in which the core can sit off
optran 0 1 1 0 1u 0

destroy all
op
let done = 0
let done = length(v(test_out))

* gmin and source stepping failed, so newton's step goes first
if done eq 0
  echo "coreop, core start, select 00: operating point failed, retried from newton's step"
  optran 1 1 1 0 1u 0
  destroy all
  op
  let done = 0
  let done = length(v(test_out))
  optran 0 1 1 0 1u 0
end
if done eq 0
  echo "Error: coreop, core start, select 00: no operating point from gmin stepping or newton's step"
  quit 1
end

* a unit is 12 (stage 1) or 15 (stage 2) mirror units of half the ptat current, and a stage is 20 units
let vt = 1.380649e-23 * (v(temp_c) + 273.15) / 1.602177e-19
let iptat = vt * ln(8) * (-i(vptat)) / 0.1
let stage1_intended_ma = 1e3 * 20 * 6 * iptat
let stage2_intended_ma = 1e3 * 20 * 7.5 * iptat
let stage1_ma = -1e3 * l.xdut.xrf.xlc1.l1#branch
let stage2_ma = -1e3 * l.xdut.xrf.xlc2.l1#branch
let stage1_ratio = stage1_ma / stage1_intended_ma
let stage2_ratio = stage2_ma / stage2_intended_ma
let ratio_min = stage1_ratio
if stage2_ratio lt ratio_min
  let ratio_min = stage2_ratio
end
print stage1_ma stage2_ma stage1_intended_ma stage2_intended_ma stage1_ratio stage2_ratio ratio_min
.endc
.end
