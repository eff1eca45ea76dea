snowlark test pin in transient against the operating point
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc
.param ramped=1

* the select drivers ramp with the rails in the transient and stand at their level in the operating point
.param pick0=1 pick1=0
vsel0 sel0_drv 0 dc {vdig*pick0*start} pwl(0 0 {ramp} {vdig*pick0})
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc {vdig*pick1*start} pwl(0 0 {ramp} {vdig*pick1})
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear reltol=1e-4
.save i(vforce) l.xdut.xrf.xlc1.l1#branch l.xdut.xrf.xlc2.l1#branch
.control
* readings pass between plots as variables, at 12 digits
set csnumprec=12

* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state in which the core can sit off
optran 0 1 1 0 1u 0

let pin1 = 1e99
let stage1 = 1e99
let pin2 = 1e99
let stage2 = 1e99

* stage 1 selected
* read 3 us after the ramp, because at ss_cold the core can start up to 1.3 us after the rails are up
tran 10n 4.5u
meas tran pin1 avg i(vforce) from=4u to=4.5u
meas tran stage1 avg l.xdut.xrf.xlc1.l1#branch from=4u to=4.5u
if pin1 gt 1e98 or stage1 gt 1e98
  echo "Error: a test-pin measure failed"
  quit 1
end
set pin1_tran = $&pin1
set stage1_tran = $&stage1

* stage 2 selected
alterparam pick0=0
alterparam pick1=1
reset
tran 10n 4.5u
meas tran pin2 avg i(vforce) from=4u to=4.5u
meas tran stage2 avg l.xdut.xrf.xlc2.l1#branch from=4u to=4.5u
if pin2 gt 1e98 or stage2 gt 1e98
  echo "Error: a test-pin measure failed"
  quit 1
end
set pin2_tran = $&pin2
set stage2_tran = $&stage2

* both states again, from the operating point at the final rails
alterparam ramped=0
foreach code 10 01
  alterparam pick0 = 0
  alterparam pick1 = 1
  if $code eq 01
    alterparam pick0 = 1
    alterparam pick1 = 0
  end
  reset

  destroy all
  op
  let done = 0
  let done = length(i(vforce))

  * gmin and source stepping failed, so newton's step goes first
  if done eq 0
    echo "testpin_check, final rails, select $code: operating point failed, retried from newton's step"
    optran 1 1 1 0 1u 0
    destroy all
    op
    let done = 0
    let done = length(i(vforce))
    optran 0 1 1 0 1u 0
  end
  if done eq 0
    echo "Error: testpin_check, final rails, select $code: no operating point from gmin stepping or newton's step"
    quit 1
  end

  if $code eq 10
    let pin2_op = i(vforce)
    let stage2_op = l.xdut.xrf.xlc2.l1#branch
    set pin2_op = $&pin2_op
    set stage2_op = $&stage2_op
  end
end

* select 01 ran last, so its currents are read from the plot in hand
let pin1_op = i(vforce)
let stage1_op = l.xdut.xrf.xlc1.l1#branch

* both currents flow into the chip, so their ratio is positive
let err1_pct = 100*(20*$pin1_tran/$stage1_tran - 1)
let err2_pct = 100*(20*$pin2_tran/$stage2_tran - 1)
let err_pct = abs(err1_pct)
if abs(err2_pct) gt err_pct
  let err_pct = abs(err2_pct)
end
let stage1_ma = -1e3*$stage1_tran
let stage2_ma = -1e3*$stage2_tran

* largest difference of the four currents between the operating point and the transient
let differences = vector(4)
let differences[0] = abs(pin1_op/$pin1_tran - 1)
let differences[1] = abs(stage1_op/$stage1_tran - 1)
let differences[2] = abs($pin2_op/$pin2_tran - 1)
let differences[3] = abs($stage2_op/$stage2_tran - 1)
let op_diff_ppm = 1e6*vecmax(differences)
print err_pct err1_pct err2_pct stage1_ma stage2_ma op_diff_ppm
.endc
.end
