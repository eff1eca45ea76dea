testsel truth table with real edges
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/selpull.sp
.include ../../cells/testsel.sp
.temp 27
.param vdig=1.2

* vdig through the grid
vsupply vdig_pad 0 {vdig}
rgrid vdig_pad vdig_grid 0.5
lgrid vdig_grid vdig 0.3n

* test_sel steps 00, 01, 10, 11 every 200 ns with 100 ps edges
vsel0 test_sel0 0 pwl(0 0 200n 0 200.1n {vdig} 400n {vdig} 400.1n 0 600n 0 600.1n {vdig} 800n {vdig})
vsel1 test_sel1 0 pwl(0 0 400n 0 400.1n {vdig} 800n {vdig})

xpull test_sel0 test_sel1 vdig 0 selpull
xsel test_sel0 test_sel1 en1 en2 en3 vdig 0 testsel

* emitter switch gates as load, en3 open until the output detector is built
xsw1 0 en1 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xsw2 0 en2 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

.option method=gear reltol=1e-4
.tran 10p 800n 0 1n

.control
run
let half = v(vdig)[length(v(vdig)) - 1] / 2

* levels and currents over the last 100 ns of each state
let state_end = (vector(4) + 1) * 200n
let k = 0
foreach state 00 01 10 11
  let t_end = state_end[k]
  let t_start = t_end - 100n
  let e1 = 1e99
  let e2 = 1e99
  let e3 = 1e99
  let isup = 1e99
  let isel0 = 1e99
  let isel1 = 1e99
  meas tran e1 find v(en1) at=$&t_end
  meas tran e2 find v(en2) at=$&t_end
  meas tran e3 find v(en3) at=$&t_end
  meas tran isup avg i(vsupply) from=$&t_start to=$&t_end
  meas tran isel0 avg i(vsel0) from=$&t_start to=$&t_end
  meas tran isel1 avg i(vsel1) from=$&t_start to=$&t_end
  let failed = (e1 gt 1e98) + (e2 gt 1e98) + (e3 gt 1e98) + (isup gt 1e98) + (isel0 gt 1e98) + (isel1 gt 1e98)
  if failed gt 0
    echo "Error: a measure of state $state failed"
    quit 1
  end
  let vdig_na = -isup * 1e9
  let pins_na = -(isel0 + isel1) * 1e9
  echo "state $state: en1 = $&e1 V, en2 = $&e2 V, en3 = $&e3 V, vdig current = $&vdig_na nA, select drivers = $&pins_na nA"
  let k = k + 1
end

* output edges into the switch gate
let d1 = 1e99
let d2 = 1e99
meas tran d1 trig v(test_sel0) val=$&half rise=1 targ v(en1) val=$&half rise=1
meas tran d2 trig v(test_sel1) val=$&half rise=1 targ v(en2) val=$&half rise=1
if (d1 gt 1e98) + (d2 gt 1e98) gt 0
  echo "Error: a delay measure failed"
  quit 1
end
let d1_ps = d1 * 1e12
let d2_ps = d2 * 1e12
echo "delay sel0 to en1 rise = $&d1_ps ps, sel1 to en2 rise = $&d2_ps ps"
.endc

.end
