bias block stage currents over the bias rail, both stages as the load
.include benches/blocks/bias_load.inc

vbias vbias 0 3.3
xbias vbias bias1 bias2 0 bias

.control
* the transient fallback is off (optran step 0), because a failed operating point would otherwise
* become a transient state
optran 0 1 1 0 1u 0

set stage1 = ( )
set stage2 = ( )
set step = 0
repeat 7
  let vset = 3.0 + 0.1 * $step
  set rail = $&vset
  alter vbias $&vset
  destroy all
  op
  let done = 0
  let done = length(i(vcol1))

  * gmin and source stepping failed, so newton's step goes first
  if done eq 0
    echo "bias_spread, vbias $rail V, no select pins: operating point failed, retried from newton's step"
    optran 1 1 1 0 1u 0
    destroy all
    op
    let done = 0
    let done = length(i(vcol1))
    optran 0 1 1 0 1u 0
  end
  if done eq 0
    echo "Error: bias_spread, vbias $rail V, no select pins: no operating point from gmin stepping or newton's step"
    quit 1
  end

  let value = -1000 * i(vcol1)
  set stage1 = ( $stage1 $&value )
  let value = -1000 * i(vcol2)
  set stage2 = ( $stage2 $&value )
  let next = $step + 1
  set step = $&next
end

compose stage1 values $stage1
compose stage2 values $stage2
let stage1_ma = stage1[3]
let stage2_ma = stage2[3]
let stage1_spread_pct = 200 * (vecmax(stage1) - vecmin(stage1)) / (vecmax(stage1) + vecmin(stage1))
let stage2_spread_pct = 200 * (vecmax(stage2) - vecmin(stage2)) / (vecmax(stage2) + vecmin(stage2))
let spread_pct = stage1_spread_pct
if stage2_spread_pct > spread_pct
  let spread_pct = stage2_spread_pct
end
print stage1_ma stage2_ma stage1_spread_pct stage2_spread_pct spread_pct
.endc

.end
