* bias block against the bias rail

.include corner.inc
.include ../../cells/bias.sp

vbias vbias 0 3.3
xbias vbias bias1 bias2 0 bias

.include bias_load.inc

.option warn=1 maxwarns=50

.control
* a fresh operating point for each step, as a dc sweep at -40 C loses convergence on the way up from 0 V
set stage1 = ( )
set failed_steps = 0
set stage2 = ( )
set npn_vce_max = 0
set hv_vgs_max = 0
set hv_vgd_max = 0
set hv_vds_max = 0
set hv_vgb_max = 0
set hv_vdb_max = 0
set hv_vsb_max = 0
set standing_na_max = 0

* every hv device of the block, by drain, gate, source and bulk
* warn=1 checks no limit of the osdi mos models, so the limits are measured here
set drains = ( xbias.ngate xbias.pgate xbias.left_mid1 xbias.ngate xbias.left_mid2 xbias.ngate xbias.right_mid1 xbias.pgate xbias.right_mid2 xbias.pgate xbias.pcasc xbias.pcasc xbias.start_top xbias.kick xbias.kick xbias.pcasc xbias.out1_mid1 xbias.ref1_top xbias.out1_mid2 xbias.ref1_top xbias.out1_mid3 xbias.ref1_top xbias.ref1_top vbias xbias.out2_mid1 xbias.ref2_top xbias.out2_mid2 xbias.ref2_top xbias.out2_mid3 xbias.ref2_top xbias.ref2_top vbias )
set gates = ( xbias.ngate xbias.ngate xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.pcasc xbias.start_top xbias.ngate xbias.ngate xbias.kick xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.ref1_top xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.pgate xbias.pcasc xbias.ngate xbias.ref2_top )
set sources = ( xbias.base xbias.col2 vbias xbias.left_mid1 vbias xbias.left_mid2 vbias xbias.right_mid1 vbias xbias.right_mid2 xbias.casc_col vbias vbias xbias.start_top xbias.base xbias.base vbias xbias.out1_mid1 vbias xbias.out1_mid2 vbias xbias.out1_mid3 xbias.ref1_col bias1 vbias xbias.out2_mid1 vbias xbias.out2_mid2 vbias xbias.out2_mid3 xbias.ref2_col bias2 )
set bulks = ( ground ground vbias vbias vbias vbias vbias vbias vbias vbias ground vbias vbias xbias.start_top ground ground vbias vbias vbias vbias vbias vbias ground ground vbias vbias vbias vbias vbias vbias ground ground )
set devices = 32

set step = 0
repeat 13
  let vset = 3.0 + 0.05 * $step
  alter vbias $&vset
  op

* a step whose operating point fails leaves an empty plot, and is tried once more 2 mV higher
  let converged = 0
  let converged = length(i(vcol1))
  if converged eq 0
    let vset = 3.002 + 0.05 * $step
    alter vbias $&vset
    op
    let converged = 0
    let converged = length(i(vcol1))
    if converged eq 0
      let failures = $failed_steps + 1
      set failed_steps = $&failures
    end
  end

  let value = -1000 * i(vcol1)
  set stage1 = ( $stage1 $&value )
  let value = -1000 * i(vcol2)
  set stage2 = ( $stage2 $&value )
  if $step eq 6
    let value = -1000 * i(vbias)
    set vbias_ma = $&value
  end

* start-up pull current left with the core running
  let value = 1e9 * abs(@n.xbias.xm_pull.nsg13_hv_pmos[ids])
  if value > $standing_na_max
    set standing_na_max = $&value
  end

* core, cascode bias, reference units and follower sinks
  let value = v(bias1)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(bias2)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(xbias.base)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(xbias.col2) - v(xbias.emit2)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(xbias.casc_col)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(xbias.ref1_col) - v(xbias.ref1_emit0)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end
  let value = v(xbias.ref2_col) - v(xbias.ref2_emit0)
  if value > $npn_vce_max
    set npn_vce_max = $&value
  end

  let index = 1
  repeat $devices
    set i = $&index
    let value = abs(v($gates[$i]) - v($sources[$i]))
    if value > $hv_vgs_max
      set hv_vgs_max = $&value
    end
    let value = abs(v($gates[$i]) - v($drains[$i]))
    if value > $hv_vgd_max
      set hv_vgd_max = $&value
    end
    let value = abs(v($drains[$i]) - v($sources[$i]))
    if value > $hv_vds_max
      set hv_vds_max = $&value
    end
    let value = abs(v($gates[$i]) - v($bulks[$i]))
    if value > $hv_vgb_max
      set hv_vgb_max = $&value
    end
    let value = abs(v($drains[$i]) - v($bulks[$i]))
    if value > $hv_vdb_max
      set hv_vdb_max = $&value
    end
    let value = abs(v($sources[$i]) - v($bulks[$i]))
    if value > $hv_vsb_max
      set hv_vsb_max = $&value
    end
    let index = index + 1
  end

  let next = $step + 1
  set step = $&next
end

compose stage1 values $stage1
compose stage2 values $stage2
let stage1_ma = stage1[6]
let stage2_ma = stage2[6]
let stage1_spread_pct = 200 * (vecmax(stage1) - vecmin(stage1)) / (vecmax(stage1) + vecmin(stage1))
let stage2_spread_pct = 200 * (vecmax(stage2) - vecmin(stage2)) / (vecmax(stage2) + vecmin(stage2))
let vbias_ma = $vbias_ma
let npn_vce_max = $npn_vce_max
let hv_vgs_max = $hv_vgs_max
let hv_vgd_max = $hv_vgd_max
let hv_vds_max = $hv_vds_max
let hv_vgb_max = $hv_vgb_max
let hv_vdb_max = $hv_vdb_max
let hv_vsb_max = $hv_vsb_max
let failed_steps = $failed_steps
let standing_na_max = $standing_na_max
print stage1 stage2
print stage1_ma stage2_ma stage1_spread_pct stage2_spread_pct vbias_ma
print npn_vce_max hv_vgs_max hv_vgd_max hv_vds_max
print hv_vgb_max hv_vdb_max hv_vsb_max failed_steps standing_na_max
.endc

.end
