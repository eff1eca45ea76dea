snowlark start-up after a 10 us ramp of the rails
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

.param ramped=1 ramp=10u
vsel0 sel0_drv 0 dc 0 pwl(0 0)
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0 pwl(0 0)
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear reltol=1e-4
.save l.xdut.xrf.xlc1.l1#branch l.xdut.xrf.xlc2.l1#branch
.control
set wr_singlescale
set wr_vecnames

* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state in which the core can sit off
optran 0 1 1 0 1u 0

* intended currents, from the conducting operating point at the final rails
* newton's step first, after the reset that restores noopiter, because gmin stepping met the
* self-heating nan twice at ss_hot, -40 C (design notes, Operating point)
alterparam ramped=0
reset
optran 1 1 1 0 1u 0
destroy all
op
let done = 0
let done = length(l.xdut.xrf.xlc1.l1#branch)

* newton's step failed, so gmin stepping goes first
if done eq 0
  echo "startup, intended currents at the final rails, select 00: operating point failed, retried from gmin stepping"
  optran 0 1 1 0 1u 0
  destroy all
  op
  let done = 0
  let done = length(l.xdut.xrf.xlc1.l1#branch)
end
optran 0 1 1 0 1u 0
if done eq 0
  echo "Error: startup, intended currents at the final rails, select 00: no operating point from newton's step or gmin stepping"
  quit 1
end

let i1op = l.xdut.xrf.xlc1.l1#branch
let i2op = l.xdut.xrf.xlc2.l1#branch
wrdata startup_op.txt i1op i2op

alterparam ramped=1
reset
tran 20n 14u
let i1 = l.xdut.xrf.xlc1.l1#branch
let i2 = l.xdut.xrf.xlc2.l1#branch
wrdata startup.txt i1 i2
.endc
.end
