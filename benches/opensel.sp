open test_sel pins read as mux off
.include cells/selpull.sp
.include cells/testsel.sp

* vdig ramp through the grid
vsupply vdig_pad 0 pwl(0 0 1u {vdig} 3u {vdig})
rgrid vdig_pad vdig_grid 0.5
lgrid vdig_grid vdig 0.3n

* both select pins left open
xpull test_sel0 test_sel1 vdig 0 selpull
xsel test_sel0 test_sel1 en1 en2 en3 vdig 0 testsel

* emitter switch gates as load
xsw1 0 en1 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xsw2 0 en2 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

.option method=gear reltol=1e-4
.tran 10n 3u

.control
run

* a failed meas keeps the sentinel, which stops the run
let en1_v = 1e99
let en2_v = 1e99
meas tran en1_v find v(en1) at=3u
meas tran en2_v find v(en2) at=3u
if en1_v gt 1e98
  echo "Error: measure en1_v failed"
  quit 1
end
if en2_v gt 1e98
  echo "Error: measure en2_v failed"
  quit 1
end

let en_max_v = en1_v
if en2_v gt en1_v
  let en_max_v = en2_v
end
print en_max_v
.endc

.end
