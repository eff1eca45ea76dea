snowlark operating point with each rf pin held at the ends of its dc window
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc

* held 1 holds rf_in at vheld and held 2 holds rf_out, with the other pin on its 50 ohm
.param held=1 vheld=0
vin in_drive 0 dc {held == 1 ? vheld : 0}
rin in_drive rf_in {held == 1 ? 1e-3 : 50}
vout out_drive 0 dc {held == 2 ? vheld : 0}
rout out_drive rf_out {held == 2 ? 1e-3 : 50}

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100

* copy of the ptat resistor on its own, for the intended current at this corner
vptat ptat_top 0 dc 0.1
xr_ptat1 ptat_top ptat_mid 0 rppd w=2u l=10u
xr_ptat2 ptat_mid 0 0 rppd w=2u l=10u
btemp temp_c 0 v=temper

.control
* readings pass between plots as variables, at 12 digits
set csnumprec=12

* ngspice's transient fallback is turned off (step 0), so that an operating point that gmin and
* source stepping can't reach is reported instead of being replaced by a transient state. The first
* three fields keep the header's order of gmin stepping and then source stepping.
optran 0 1 1 0 1u 0

set stage_shift_pct = 0
set vce_shift_mv = 0
set ratio_min = 1e99
set ratio_max = 0

foreach pin 1 2
  set side = in
  if $pin eq 2
    set side = out
  end

  * 0 V first, as the reference for both ends
  foreach level 0 -0.44 0.93
    alterparam held = $pin
    alterparam vheld = $level
    reset

    * every plot is dropped before the op, so a failed one leaves no vector to read
    destroy all
    op
    let done = 0
    let done = length(v(rf_in))

    * where gmin and source stepping fail, newton's step goes first
    if done eq 0
      echo "rf_$side at $level V: operating point failed, retried from newton's step"
      optran 1 1 1 0 1u 0
      destroy all
      op
      let done = 0
      let done = length(v(rf_in))
      optran 0 1 1 0 1u 0
    end
    if done eq 0
      echo "Error: no operating point with rf_$side at $level V"
      quit 1
    end

    let pin_ua = -1e6*i(vin)
    if $pin eq 2
      let pin_ua = -1e6*i(vout)
    end
    let stage1 = -l.xdut.xrf.xlc1.l1#branch
    let stage2 = -l.xdut.xrf.xlc2.l1#branch
    let vce1 = v(xdut.col1) - v(xdut.xrf.xcore.xstage1.emit_dc)
    let vce2 = v(xdut.xrf.col2) - v(xdut.xrf.xcore.xstage2.emit_dc)

    * a self-biased core can settle off, so both stages must carry 20 units of their ptat share
    let vt = 1.380649e-23 * (v(temp_c) + 273.15) / 1.602177e-19
    let iptat = vt * ln(8) * (-i(vptat)) / 0.1
    let ratios = vector(2)
    let ratios[0] = stage1 / (20 * 6 * iptat)
    let ratios[1] = stage2 / (20 * 7.5 * iptat)
    let low = $ratio_min
    let high = $ratio_max
    if vecmin(ratios) lt low
      let low = vecmin(ratios)
    end
    if vecmax(ratios) gt high
      let high = vecmax(ratios)
    end
    set ratio_min = $&low
    set ratio_max = $&high

    if $level eq 0
      set {$side}_zero_ua = $&pin_ua
      set stage1_ref = $&stage1
      set stage2_ref = $&stage2
      set vce1_ref = $&vce1
      set vce2_ref = $&vce2
    else
      if $level lt 0
        set {$side}_low_ua = $&pin_ua
      else
        set {$side}_high_ua = $&pin_ua
      end
      let shifts = vector(2)
      let shifts[0] = 100*abs(stage1/$stage1_ref - 1)
      let shifts[1] = 100*abs(stage2/$stage2_ref - 1)
      let worst = $stage_shift_pct
      if vecmax(shifts) gt worst
        let worst = vecmax(shifts)
      end
      set stage_shift_pct = $&worst
      let shifts[0] = 1e3*abs(vce1 - $vce1_ref)
      let shifts[1] = 1e3*abs(vce2 - $vce2_ref)
      let worst = $vce_shift_mv
      if vecmax(shifts) gt worst
        let worst = vecmax(shifts)
      end
      set vce_shift_mv = $&worst
    end
  end
end

if $ratio_min lt 0.75 or $ratio_max gt 1.25
  echo "Error: the operating point is not the conducting state, stage currents at $ratio_min to $ratio_max of intended"
  quit 1
end

* currents into the pin, so the low end draws a negative one
let in_low_ua = $in_low_ua
let in_zero_ua = $in_zero_ua
let in_high_ua = $in_high_ua
let out_low_ua = $out_low_ua
let out_zero_ua = $out_zero_ua
let out_high_ua = $out_high_ua
let ends = vector(4)
let ends[0] = abs(in_low_ua)
let ends[1] = abs(in_high_ua)
let ends[2] = abs(out_low_ua)
let ends[3] = abs(out_high_ua)
let pin_ua_max = vecmax(ends)
let stage_shift_pct = $stage_shift_pct
let vce_shift_mv = $vce_shift_mv
let ratio_min = $ratio_min
let ratio_max = $ratio_max
print pin_ua_max stage_shift_pct vce_shift_mv in_low_ua in_zero_ua in_high_ua out_low_ua out_zero_ua out_high_ua ratio_min ratio_max
.endc
.end
