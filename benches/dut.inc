.param ramp=1u lgrid=0.3n mux=0 ramped=0 step=0 tstep=1 law=0 qs=1 lret=1 pad=1 dip=-1
.param vlow={dip < 0 ? vbias : dip}
.param start={1-ramped}
.param sel0={mux == 1 ? 1 : 0} sel1={mux == 2 ? 1 : 0}

* rails through the chip grid
* a ramped bench starts from dead rails, since ngspice takes a source's dc value for the first operating point
vvcc vcc_src 0 dc {vdd*start} pwl(0 {vdd*start} {ramp} {vdd})
vstep vcc_pad vcc_src dc 0 pwl(0 0 {tstep} 0 {tstep+20p} {step})
rgrid_vcc vcc_pad vcc_grid 0.5
lgrid_vcc vcc_grid vcc {lgrid}
* dip takes vbias down for 30 us with 1 us edges, from 1 us after the ramp; below 0 it leaves vbias alone
vvbias vbias_pad 0 dc {vbias*start} pwl(0 {vbias*start} {ramp} {vbias} {ramp+1u} {vlow} {ramp+31u} {vlow} {ramp+32u} {vbias})
rgrid_vbias vbias_pad vbias_grid 0.5
lgrid_vbias vbias_grid vbias {lgrid}
vvdig vdig_pad 0 dc {vdig*start} pwl(0 {vdig*start} {ramp} {vdig})
rgrid_vdig vdig_pad vdig_grid 0.5
lgrid_vdig vdig_grid vdig {lgrid}

* tester holds test_out at the collector rail
vforce force_pad 0 dc {vdd*start} pwl(0 {vdd*start} {ramp} {vdd})
rforce force_pad test_out 1

xdut rf_in rf_out vcc vbias vdig test_sel0 test_sel1 test_out 0 snowlark

* the chip's pads at the rf pins
.include benches/pads.inc
xpad_in rf_in 0 rf_pad
xpad_out rf_out 0 rf_pad
