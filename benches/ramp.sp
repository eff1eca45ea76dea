snowlark start-up after a 1 ms ramp of the rails
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

.param ramped=1 ramp=1m
vsel0 sel0_drv 0 dc 0 pwl(0 0)
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0 pwl(0 0)
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

* steps of 0.2 us during the ramp, as longer ones stop the core start at -40 C with "timestep too small",
* then time points every 25 ns from the pulse edges after it
vtick tick 0 dc 0 pulse(0 1 1m 10n 10n 40n 100n)
rtick tick 0 1k

* gear: on the extracted core at ss_cold, trap stopped with "timestep too small" at 0.71 ms in a stage 1
* unit as the core came on
.option method=gear maxord=2 reltol=1e-4
.save l.xdut.xrf.xlc1.l1#branch l.xdut.xrf.xlc2.l1#branch
.control
set wr_singlescale
set wr_vecnames

* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state in which the core can sit off
optran 0 1 1 0 1u 0

* intended currents, from the operating point at the final rails
alterparam ramped=0
reset
destroy all
op
let done = 0
let done = length(l.xdut.xrf.xlc1.l1#branch)

* gmin and source stepping failed, so newton's step goes first
if done eq 0
  echo "ramp, intended currents at the final rails, select 00: operating point failed, retried from newton's step"
  optran 1 1 1 0 1u 0
  destroy all
  op
  let done = 0
  let done = length(l.xdut.xrf.xlc1.l1#branch)
  optran 0 1 1 0 1u 0
end
if done eq 0
  echo "Error: ramp, intended currents at the final rails, select 00: no operating point from gmin stepping or newton's step"
  quit 1
end

let i1op = l.xdut.xrf.xlc1.l1#branch
let i2op = l.xdut.xrf.xlc2.l1#branch
wrdata startup_op.txt i1op i2op

alterparam ramped=1
reset
tran 1u 1.004m 0 0.2u
let i1 = l.xdut.xrf.xlc1.l1#branch
let i2 = l.xdut.xrf.xlc2.l1#branch
let points = length(time)
print points
wrdata startup.txt i1 i2
.endc
.end
