CONFIG := signoff/snowlark.toml
JOBS ?= 2
SIM := signoff sim -j $(JOBS) $(CONFIG)

.PHONY: sim test pytest logic flow signoff bursts review r1 r2 r3 r5 r6 plots touchstone layout layout-plot returns pads crossings testpin-budget gain-split \
	characteristics model-sweep twotone testpin-table testpin-open nf-curve

# each bench once at tt, every row's parameters held at their defaults
DEFAULTS := --samples 0 --at mux=0 --at law=0 --at qs=1 --at lret=1 --at pad=1 --at lgrid=0.3n --at vdd=0.5
sim: layout
	$(SIM) sp --corner tt $(DEFAULTS)
	$(SIM) noise --corner tt $(DEFAULTS)
	$(SIM) power --corner tt $(DEFAULTS)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# test-mux decoder: Icarus testbench, and the OpenROAD flow that renews cells/testsel.sp
logic:
	bash benches/logic.sh

flow:
	bash flow/flow.sh --update

# every configuration, then the open items
signoff: layout
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*.rows.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# drawn core, one klayout.db script a block, run together by layout/blocks.py
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/blocks.py
	test -s build/gds/lna_stage1.gds && test -s build/gds/lna_stage2.gds && test -s build/gds/bias.gds \
	  && test -s build/gds/rf_esd.gds

# partial inductance of each stage's emitter return, from the floorplan that the layout script draws
returns:
	PDK_ROOT=$(PDK_ROOT) python3 scripts/return_inductance.py

# rf bondpad capacitance to the substrate and its series r for a q of 10 at 10 GHz
pads:
	PDK_ROOT=$(PDK_ROOT) python3 scripts/pad_capacitance.py

layout-plot: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -r scripts/plot_layout.py
	test -s doc/plots/layout.png

bursts:
	python3 scripts/tone_bursts.py benches/function_tone.inc

# review records, outside ci; each writes doc/records
RECORD := python3 scripts/record.py
CORNERS := tt ss_hot ff_cold ss_cold ff_hot
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))

review: r1 r2 r3 r5 r6

r1:
	mkdir -p build/review doc/records
	( $(SIM) sp --corner tt --samples 0 --at lgrid=0 && $(SIM) sp --corner tt --samples 0 ) > build/review/r1_grid.txt
	$(SIM) supplystep --corner ff_cold > build/review/r1_step.txt
	( $(RECORD) sp --title "Grid inductance" --run "$(SIM) sp --corner tt --at lgrid=0, and again without --at" \
	    --figures s21_10g_db s21_min_db k_min < build/review/r1_grid.txt && echo && \
	  $(RECORD) supplystep --title "Collector rail step" --run "$(SIM) supplystep --corner ff_cold" \
	    --figures ring_mv ring_late_mv decay_ratio < build/review/r1_step.txt ) > doc/records/r1_supply.rst

r2:
	mkdir -p build/review/r2 doc/records
	bash scripts/bias_sweep.sh build/review/r2 doc/records/r2_bias_sweep.txt

r3:
	mkdir -p build/review doc/records
	-$(SIM) testpin --corner tt,ss_hot --samples 300 --out build/review/r3 > build/review/r3.txt
	python3 scripts/testpin_record.py build/review/r3/spec/testpin tt ss_hot \
	  --run "$(SIM) testpin --corner tt,ss_hot --samples 300" > doc/records/r3_testpin.rst

# band-minimum S21 with temperature, collector rail and process apart, outside ci
gain-split:
	mkdir -p build/review doc/records
	-$(SIM) sp --schematic --corner tt,ss_hot,ff_cold --samples 0 --at temp=-40,27,125 --at vdd=0.45,0.5,0.65 --out build/review/gain_split > build/review/gain_split.txt
	( $(RECORD) sp --title "Gain with temperature, collector rail and process apart" \
	  --run "$(SIM) sp --schematic --corner tt,ss_hot,ff_cold --samples 0 --at temp=-40,27,125 --at vdd=0.45,0.5,0.65" \
	  --figures s21_min_db f_peak_ghz s21_10g_db k_min --drop mux= < build/review/gain_split.txt && echo && \
	  echo "Rows missed in this run:" && echo && \
	  { grep "missed" build/review/gain_split.txt | sed 's/^/- /' || echo "None."; } ) > doc/records/gain_split.rst

testpin-budget:
	mkdir -p build/budget doc/records
	python3 scripts/testpin_budget.py build/budget > doc/records/testpin_budget.rst

# test-pin readings by select code, their mismatch spread at every corner and settling, extracted core, outside ci
# a failed run is written into the record, so the simulations may fail without stopping make
testpin-table: layout
	mkdir -p build/review doc/records
	-$(SIM) select --corner $(CORNER_LIST) --samples 0 --out build/review/select_corners > build/review/select_corners.txt
	-$(SIM) select --corner $(CORNER_LIST) --samples 30 --out build/review/select_mismatch \
	  > build/review/select_mismatch.txt
	python3 scripts/testpin_table.py build/review/select_corners build/review/select_mismatch \
	  --corners $(CORNERS) --mismatch-corners $(CORNERS) --samples 30 \
	  --run "$(SIM) select --corner $(CORNER_LIST) --samples 0" \
	        "$(SIM) select --corner $(CORNER_LIST) --samples 30" \
	  > doc/records/testpin_table.rst

# each stage selected with test_out left open, extracted core, outside ci
testpin-open: layout
	mkdir -p build/review doc/records
	-$(SIM) openpin --corner $(CORNER_LIST) --samples 0 --out build/review/openpin > build/review/openpin.txt
	python3 scripts/testpin_open.py build/review/openpin --corners $(CORNERS) \
	  --run "$(SIM) openpin --corner $(CORNER_LIST) --samples 0" > doc/records/testpin_open.rst

# each block's shortest bench at the range crossings, outside ci
CROSSINGS := ss_cold ff_hot xpass_wcs_hot xpass_wcs_cold xpass_bcs_hot xpass_bcs_cold
crossings:
	JOBS=$(JOBS) bash scripts/crossings.sh build/review/crossings doc/records/crossings.rst $(CROSSINGS)

# datasheet characteristics at every corner, extracted core, outside ci
characteristics:
	mkdir -p build/review doc/records
	for corner in $(CORNERS); do \
	  $(SIM) sp noise power mux --corner $$corner --samples 0 --out build/review/characteristics_$$corner || exit 1; \
	done > build/review/characteristics.txt
	( $(RECORD) sp --title "Characteristics, S-parameters" --run "$(SIM) sp --corner CORNER --samples 0, at each corner" \
	    --figures s21_min_db s21_10g_db f_peak_ghz s11_max_db s22_max_db k_min delta_max --drop = \
	    --source "the extracted core" < build/review/characteristics.txt && echo && \
	  $(RECORD) noise --title "Characteristics, noise figure at 10 GHz" --run "$(SIM) noise --corner CORNER --samples 0" \
	    --figures nf_db --source "the extracted core" < build/review/characteristics.txt && echo && \
	  $(RECORD) power --title "Characteristics, power with the test mux off" --run "$(SIM) power --corner CORNER --samples 0" \
	    --figures total_mw vcc_mw vbias_mw vdig_mw --source "the extracted core" < build/review/characteristics.txt && echo && \
	  $(RECORD) mux --title "Characteristics, S21 shift with the test mux on" --run "$(SIM) mux --corner CORNER --samples 0" \
	    --figures s21_shift_db --source "the extracted core" < build/review/characteristics.txt ) > doc/records/characteristics.rst

r5:
	mkdir -p build/review doc/records
	for corner in $(CORNERS); do $(SIM) oppoint --corner $$corner || exit 1; done > build/review/r5.txt
	$(RECORD) oppoint --title "Operating points" --run "$(SIM) oppoint --corner CORNER, at each corner" \
	  --figures stage1_vce stage1_vbc stage2_vce stage2_vbc replica1_vce replica1_vbc replica2_vce replica2_vbc \
	  stage1_ma stage2_ma --source "the extracted core" < build/review/r5.txt > doc/records/r5_operating_points.rst

r6:
	mkdir -p build/review doc/records
	$(SIM) function --corner tt > build/review/r6.txt
	cp build/signoff/snowlark.sim.function/spice/.spiceinit build/signoff/snowlark.sim.function/spec/function/tt/
	cd build/signoff/snowlark.sim.function/spec/function/tt && \
	  /usr/bin/time -f "%U s of user CPU, %e s wall" -o ../../../../../review/r6_cpu.txt ngspice -b run.sp > rerun.log
	( $(RECORD) function --title "Function testbench cost" --run "$(SIM) function --corner tt" \
	    --figures points gain_db < build/review/r6.txt && echo && \
	  echo "The same deck run again alone by ngspice took $$(cat build/review/r6_cpu.txt)." ) > doc/records/r6_function_cost.rst

# datasheet curves from the touchstone files, outside ci (needs matplotlib)
plots: touchstone
	mkdir -p doc/plots
	PYTHONPATH=. python3 scripts/plot_sp.py doc/plots/sparameters.png --source "extracted core" $(foreach corner,$(CORNERS),$(corner)=doc/touchstone/snowlark_$(corner).s2p)

# touchstone files of the extracted core at each corner, from the sp testbench (mux off)
touchstone: layout
	mkdir -p doc/touchstone
	for corner in $(CORNERS); do $(SIM) sp --corner $$corner --samples 0 > /dev/null; \
	  test -s build/signoff/snowlark.sim.sp/spec/sp/$$corner/sp.s2p || exit 1; \
	  ( echo "! snowlark S-parameters at corner $$corner, extracted core (stages and bias block), test mux off, made by make touchstone"; \
	    cat build/signoff/snowlark.sim.sp/spec/sp/$$corner/sp.s2p ) > doc/touchstone/snowlark_$$corner.s2p; done

# model over temperature and collector rail at every corner, with transistor points at tt, outside ci
model-sweep: layout
	mkdir -p build/review doc/records doc/plots
	( for corner in $(CORNERS); do $(SIM) model --corner $$corner --out build/review/model_$$corner || exit 1; done; \
	  $(SIM) model --corner tt --at temp=-40,27,125 --at vdd=0.45,0.65 --out build/review/model_points ) > build/review/model_sweep.txt 2>&1 || \
	  { ( echo "Model sweep"; echo "==========="; echo; echo "Failed: $(SIM) model at each corner and at tt points, see build/review/model_sweep.txt." ) > doc/records/model_sweep.rst; exit 1; }
	python3 scripts/model_sweep.py build/review --curves build/review/model_sweep.json \
	  --run "$(SIM) model --corner CORNER at each corner, and $(SIM) model --corner tt --at temp=-40,27,125 --at vdd=0.45,0.65" \
	  > doc/records/model_sweep.rst
	python3 scripts/plot_model_sweep.py build/review/model_sweep.json doc/plots/model_sweep.png

# two-tone transient of the whole extracted circuit at tt against the model's IIP3, outside ci
TWOTONE := signoff sim -j $(JOBS) benches/records.toml twotone --corner tt --samples 0 --at ptone=-40,-35,-30
twotone: layout
	mkdir -p build/review doc/records
	$(TWOTONE) --out build/review/twotone > build/review/twotone.txt 2>&1 || \
	  { ( echo "Two-tone intercept"; echo "=================="; echo; echo "Failed: $(TWOTONE), see build/review/twotone.txt." ) > doc/records/twotone.rst; exit 1; }
	$(SIM) model --corner tt --out build/review/twotone_model > build/review/twotone_model.txt
	python3 scripts/twotone_record.py build/review/twotone.txt build/review/twotone_model/spec/model/tt/figures.json \
	  --run "$(TWOTONE); $(SIM) model --corner tt" > doc/records/twotone.rst

# noise figure from 8 to 12 GHz at each corner, extracted core, outside ci
nf-curve: layout
	mkdir -p build/review doc/records doc/plots
	-$(SIM) nfcurve --corner $(CORNER_LIST) --samples 0 --out build/review/nfcurve > build/review/nfcurve.txt
	PYTHONPATH=. python3 scripts/plot_nf.py doc/plots/noise_figure.png --run "$(SIM) nfcurve --corner $(CORNER_LIST) --samples 0" \
	  $(foreach corner,$(CORNERS),$(corner)=build/review/nfcurve/spec/nfcurve/$(corner)/noise.txt) > doc/records/nf_curve.rst
