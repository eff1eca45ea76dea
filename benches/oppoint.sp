snowlark operating point of every stage and replica unit
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

.param pick0=0 pick1=0
vsel0 sel0_drv 0 dc {vdig*pick0}
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc {vdig*pick1}
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

.control
* readings pass between plots as variables, at 12 digits
set csnumprec=12

* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state in which the core can sit off
optran 0 1 1 0 1u 0

* the stages with the mux off, then each replica with test_out at vcc
foreach code 00 01 10
  set step = "stage readings"
  alterparam pick0 = 0
  alterparam pick1 = 0
  if $code eq 01
    set step = "replica 1 readings"
    alterparam pick0 = 1
  end
  if $code eq 10
    set step = "replica 2 readings"
    alterparam pick1 = 1
  end
  reset

  destroy all
  op
  let done = 0
  let done = length(v(test_out))

  * gmin and source stepping failed, so newton's step goes first
  if done eq 0
    echo "oppoint, $step, select $code: operating point failed, retried from newton's step"
    optran 1 1 1 0 1u 0
    destroy all
    op
    let done = 0
    let done = length(v(test_out))
    optran 0 1 1 0 1u 0
  end
  if done eq 0
    echo "Error: oppoint, $step, select $code: no operating point from gmin stepping or newton's step"
    quit 1
  end

  if $code eq 00
    let vce = v(xdut.col1) - v(xdut.xrf.xcore.xstage1.emit_dc)
    set stage1_vce = $&vce
    let vbc = v(xdut.xrf.base) - v(xdut.col1)
    set stage1_vbc = $&vbc
    let vce = v(xdut.xrf.col2) - v(xdut.xrf.xcore.xstage2.emit_dc)
    set stage2_vce = $&vce
    let vbc = v(xdut.xrf.xcore.xstage2.base) - v(xdut.xrf.col2)
    set stage2_vbc = $&vbc
    let ic = -1e3*l.xdut.xrf.xlc1.l1#branch
    set stage1_ma = $&ic
    let ic = -1e3*l.xdut.xrf.xlc2.l1#branch
    set stage2_ma = $&ic
  end
  if $code eq 01
    let vce = v(test_out) - v(xdut.xrf.xcore.xstage1.rep_emita)
    set replica1_vce = $&vce
    let vbc = v(xdut.xrf.xcore.xstage1.rep_base) - v(test_out)
    set replica1_vbc = $&vbc
  end
  if $code eq 10
    let vce = v(test_out) - v(xdut.xrf.xcore.xstage2.rep_emita)
    set replica2_vce = $&vce
    let vbc = v(xdut.xrf.xcore.xstage2.rep_base) - v(test_out)
    set replica2_vbc = $&vbc
  end
end

let stage1_vce = $stage1_vce
let stage1_vbc = $stage1_vbc
let stage2_vce = $stage2_vce
let stage2_vbc = $stage2_vbc
let stage1_ma = $stage1_ma
let stage2_ma = $stage2_ma
let replica1_vce = $replica1_vce
let replica1_vbc = $replica1_vbc
let replica2_vce = $replica2_vce
let replica2_vbc = $replica2_vbc
let vces = vector(4)
let vces[0] = stage1_vce
let vces[1] = stage2_vce
let vces[2] = replica1_vce
let vces[3] = replica2_vce
let vce_min = vecmin(vces)
print vce_min stage1_vce stage1_vbc stage2_vce stage2_vbc replica1_vce replica1_vbc replica2_vce replica2_vbc stage1_ma stage2_ma
.endc
.end
