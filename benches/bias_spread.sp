bias block stage currents over the bias rail, both stages as the load
.include benches/blocks/bias_load.inc

vbias vbias 0 3.3
xbias vbias bias1 bias2 0 bias

.control
set stage1 = ( )
set stage2 = ( )
set failed_steps = 0
set step = 0
repeat 7
  let vset = 3.0 + 0.1 * $step
  alter vbias $&vset
  op
  let converged = 0
  let converged = length(i(vcol1))
  if converged eq 0
    let failures = $failed_steps + 1
    set failed_steps = $&failures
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
let failed_steps = $failed_steps
if failed_steps > 0
  echo "Error: $failed_steps operating points failed"
  quit 1
end
print stage1_ma stage2_ma stage1_spread_pct stage2_spread_pct spread_pct
.endc

.end
