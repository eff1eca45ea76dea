* bias block start-up from a 100 ns step of the bias rail

.include corner.inc
.include ../../cells/bias.sp

* the dc value gives the conducting operating point, the ramp the start-up
vbias vbias 0 dc {vbias_set} pwl(0 0 100n {vbias_set})
xbias vbias bias1 bias2 0 bias

.include bias_load.inc

* the 1 Tohm shunt of the project's sign-off options lets the dead-rail operating point converge, and
* reltol=1e-4 is set only for the transient, since the operating point at the final rail fails with it
.option method=gear rshunt=1e12
.option warn=1 maxwarns=50

.control
op
let stage1 = -i(vcol1)
let stage2 = -i(vcol2)
print stage1 stage2
set op1 = "$&stage1"
set op2 = "$&stage2"

option reltol=1e-4
tran 2n 20u
let stage1 = -i(vcol1)
let stage2 = -i(vcol2)
let error1 = abs(stage1 / $op1 - 1)
let error2 = abs(stage2 / $op2 - 1)
let error = (error1 + error2 + abs(error1 - error2)) / 2
meas tran last_out when error=0.05 cross=last
let in_band_us = 1e6 * last_out
let settle_us = in_band_us - 0.1
if settle_us lt 0
  let settle_us = 0
end
let final_error_pct = 100 * error[length(error) - 1]
let final_ok = final_error_pct lt 5
let op_stage1_ma = 1000 * $op1
let op_stage2_ma = 1000 * $op2

let kick_max = vecmax(v(xbias.kick) - v(xbias.base))

* largest hv device voltages during the step, by drain, gate and source
set drains = ( xbias.ngate xbias.pgate xbias.left_mid1 xbias.ngate xbias.left_mid2 xbias.ngate xbias.right_mid1 xbias.pgate xbias.right_mid2 xbias.pgate xbias.pcasc xbias.pcasc xbias.start_top xbias.kick xbias.kick xbias.pcasc xbias.out1_mid1 xbias.ref1_top xbias.out1_mid2 xbias.ref1_top xbias.out1_mid3 xbias.ref1_top xbias.ref1_top vbias xbias.out2_mid1 xbias.ref2_top xbias.out2_mid2 xbias.ref2_top xbias.out2_mid3 xbias.ref2_top xbias.ref2_top vbias )
set gates = ( xbias.ngate xbias.ngate xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.pcasc xbias.start_top xbias.ngate xbias.ngate xbias.kick xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.ref1_top xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.ref2_top )
set sources = ( xbias.base xbias.col2 vbias xbias.left_mid1 vbias xbias.left_mid2 vbias xbias.right_mid1 vbias xbias.right_mid2 xbias.casc_col vbias vbias xbias.start_top xbias.base xbias.base vbias xbias.out1_mid1 vbias xbias.out1_mid2 vbias xbias.out1_mid3 xbias.ref1_col bias1 vbias xbias.out2_mid1 vbias xbias.out2_mid2 vbias xbias.out2_mid3 xbias.ref2_col bias2 )
set devices = 32
let hv_vgs_max = 0
let hv_vgd_max = 0
let hv_vds_max = 0
let index = 1
repeat $devices
  set i = $&index
  let vgs = vecmax(abs(v($gates[$i]) - v($sources[$i])))
  let vgd = vecmax(abs(v($gates[$i]) - v($drains[$i])))
  let vds = vecmax(abs(v($drains[$i]) - v($sources[$i])))
  if vgs gt hv_vgs_max
    let hv_vgs_max = vgs
  end
  if vgd gt hv_vgd_max
    let hv_vgd_max = vgd
  end
  if vds gt hv_vds_max
    let hv_vds_max = vds
  end

* name each device over a limit by its drain and gate
  if (vgs gt 3) + (vgd gt 3) + (vds gt 3) gt 0
    echo "over 3 V: drain $drains[$i], gate $gates[$i], vgs $&vgs, vgd $&vgd, vds $&vds"
  end
  let index = index + 1
end

print op_stage1_ma op_stage2_ma in_band_us settle_us final_error_pct final_ok
print hv_vgs_max hv_vgd_max hv_vds_max kick_max
.endc

.end
