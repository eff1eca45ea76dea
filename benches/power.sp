snowlark idle power, test mux off
.include cells/snowlark_core.sp
.include cells/snowlark.sp
.include benches/dut.inc
.param ramped=1

vsel0 sel0_drv 0 dc 0 pwl(0 0)
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0 pwl(0 0)
rsel1 sel1_drv test_sel1 100
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear reltol=1e-4
.save v(vcc_pad) v(vbias_pad) v(vdig_pad) i(vvcc) i(vvbias) i(vvdig)
.control
* the rails ramp in 1 us and the bias settles last at ss_cold, by 3.5 us on the extracted core, so power is averaged from 5.5 to 6 us
tran 10n 6u

* the tester's current into test_out is not the chip's and is left out
let rails = -(v(vcc_pad)*i(vvcc) + v(vbias_pad)*i(vvbias) + v(vdig_pad)*i(vvdig))
let vcc_power = -v(vcc_pad)*i(vvcc)
let vbias_power = -v(vbias_pad)*i(vvbias)
let vdig_power = -v(vdig_pad)*i(vvdig)
let total = 1e99
meas tran total avg rails from=5.5u to=6u
meas tran vcc_w avg vcc_power from=5.5u to=6u
meas tran vbias_w avg vbias_power from=5.5u to=6u
meas tran vdig_w avg vdig_power from=5.5u to=6u
if total gt 1e98
  echo "Error: power measure failed"
  quit 1
end
let total_mw = 1e3*total
let vcc_mw = 1e3*vcc_w
let vbias_mw = 1e3*vbias_w
let vdig_mw = 1e3*vdig_w
print total_mw vcc_mw vbias_mw vdig_mw
.endc
.end
