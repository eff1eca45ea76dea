# snowlark

## Quick start

| step | command | time on 8 cores |
| --- | --- | --- |
| set-up (Python packages; ngspice, the kit, signoff and OpenROAD-flow-scripts must be on the machine) | `python3 -m pip install -r requirements.txt` | under a minute |
| typical figures (draws the layout, runs sp, noise and power once at tt) | `make sim` | about a minute |
| one bench at one corner while designing | `signoff sim signoff/snowlark.toml sp --corner tt` | a few minutes |
| the tests and the sign-off of every configuration, as CI runs them | `make test` | see Use |

snowlark is an X-band low-noise amplifier hard macro on IHP SG13G2 for the receive path of a radar or
satellite transceiver. Two npn13G2 common-emitter stages run in weak saturation from a 0.5 V collector
rail, so their base-collector junctions are slightly forward. A self-biased PTAT mirror on the 3.3 V
bias rail sets each stage's current, which holds gm and so the gain flat from -40 to 125 C. A test mux
puts a 1:20 replica of either stage's collector current on one pin, so a tester reads both bias
currents at DC.

```
 rf_in -+- Cin - Lg -+- Rstop -+- stage 1 -+- Lc1 - sup1     sup2 - Lc2 -+- Co - Lo -+- rf_out
  ESD, Cpin          Cex to stage 1's emitter                             |           ESD, Csh
             bias1 - RB ---+  ballast strings || Ce, Lret1, Le to gnd    |
                                       +- Cc -+- Rs - stage 2 ----------+
                                              Ci     20 units, ballast strings || Ce, Lret2 to gnd
                                         bias2 - RB --+
 sup1, sup2     own 20 pF decoupling, fed from vcc through 5 ohm and 3.3 ohm
 bias (vbias)   PTAT core of 4 and 32 units with an rppd reference, hv nMOS cascodes, cascoded hv
                PMOS mirror, start-up path, one 30 uA reference unit and hv nMOS follower a stage
 replica k      two half-current units inside stage k's row, bases through 20 RB, emitters through
                their ballast strings to an sg13_lv switch, collectors to test_out
 testsel        test_sel[1:0] to en1, en2 and en3 (vdig), with pull-downs outside the decoder
```

Each RF pin carries the kit's 2 kV ESD pair (rf_esd), and the testbenches place the chip's 80 um pad at
both pins, so S-parameters and noise figure are referred to the pads (parameter pad, 0 to 2 times the
pad's estimate from `make pads`). The inductors (Lg, Le, Lc1, Lc2, Lo) are lumped models with a q of 10 at 10 GHz and sit outside the
drawn core. The parameter law selects their loss below and above 10 GHz: a fixed series r (law 0, the
default of every locked row), a spiral's ladder (1) or q held near 10 from 2 to 40 GHz (2). Stage 1's
tank (Lc1 of 0.3 nH with a 0.27 pF capacitor xct) keeps the amplifier stable with each law. Everything else is the core. The extraction gives capacitance only, so the inductance of
each stage's drawn emitter return is estimated from the layout (`make returns`) and stands in the
netlist as Lret1 and Lret2, scaled by the parameter lret. Le's lumped value is its total less Lret1.

## Pins

| pin | kind | range | use |
| --- | --- | --- | --- |
| rf_in | RF input | 50 ohm | ESD pair to vcc and gnd, dc-blocked behind it |
| rf_out | RF output | 50 ohm | ESD pair to vcc and gnd, dc-blocked behind it |
| vcc | supply | 0.45 to 0.65 V, 0.5 typical | collector rail of both stages |
| vbias | supply | 3.0 to 3.6 V, 3.3 typical | bias rail, sg13_hv devices only |
| vdig | supply | 1.08 to 1.32 V, 1.2 typical | test-mux logic and switch gates |
| gnd | ground | | emitters, substrate, logic ground |
| test_sel[1:0] | static input | vdig CMOS, pulled down | 00 off, 01 stage 1, 10 stage 2, 11 off |
| test_out | analog output | forced to vcc by the tester | selected replica's collector current |

## Results

The datasheet (doc/datasheet.rst) gives the electrical characteristics over the corners, the curves,
the test-pin readings with their limits and the tester procedure. The stages and the bias block are
drawn by one klayout.db script a block in layout/ (``make layout``) and signed off in
signoff/snowlark_core.toml (kind analog: DRC, LVS, extraction and one row per block at tt, ss_hot and
ff_cold). Every whole-circuit row in signoff/snowlark.toml runs on the extracted core, and
signoff/snowlark_schematic.toml holds the binding transistor rows of the specification on the schematic
as well. Every figure in the table below comes from the clean-clone
run of ``make test`` (.ci/run with an empty HOME) on 2d8b0a3, which took 18 min 21 s on 8 cores,
read from the spec/values.csv that each configuration leaves; the peak frequency comes from the
record Characteristics (``make characteristics``) at tt. Later commits change documents only.

| figure | specification | typical (tt) | worst (corner) | source |
| --- | --- | --- | --- | --- |
| S21, 9.5 to 10.5 GHz, lowest | at least 10 dB | 16.71 dB, peak at 9.5 GHz | 13.38 dB (ss_hot); 13.08 dB with mismatch and with pad 2 | extracted |
| noise figure at 10 GHz | at most 5.0 dB, 3.5 dB at tt (stretch) | 3.10 dB (pad 0: 2.95, pad 2: 3.26) | 4.27 dB (ss_hot); 4.42 dB with pad 2; 4.32 dB with mismatch | extracted |
| S11, 9.5 to 10.5 GHz, highest | at most -7 dB | -13.9 dB | -8.9 dB (ss_hot); -8.1 dB (ss_hot, pad 0); schematic -7.2 dB (ff_cold, pad 2) | extracted and schematic |
| S22, 9.5 to 10.5 GHz, highest | (none; -8 dB project row) | -16.8 dB | -13.5 dB (ss_hot); -11.6 dB with pad 2 | extracted |
| Rollett K, 0.1 to 40 GHz, test mux off and on | above 1 | | 5.19 (ff_hot, mux 1); 3.32 schematic | extracted and schematic |
| Rollett K, every loss law and return scale 0 to 2 | above 1 (1.2 designed) | | 1.69 (ff_cold, law 2, lret 0); 1.86 schematic (ff_hot) | extracted and schematic |
| Rollett K, spiral and flat-q laws at twice the specified q | above 1 (1.2 designed) | | 1.34 (ff_cold, law 2, lret 0); schematic 0.53 (ff_hot, law 2, lret 0), pending | extracted and schematic |
| S21 shift with the test mux on | at most 0.2 dB | 0.002 dB | 0.003 dB (ff_cold) | extracted |
| test-pin error, 30 samples | within 10% | | 4.75% | extracted |
| test-pin error without mismatch | within 2% (architecture budget) | 0.94% | 1.36% (ff_cold) | extracted |
| total power, mux off | at most 5 mW | 3.23 mW | | extracted |
| model S21 at 10 GHz against the transistors | within 1 dB | 0.26 dB | 0.36 dB (ff_hot) | model and extracted |
| IIP3 | at least -12 dBm (stretch) | -17.5 dBm | -20.7 dBm (ff_cold) | model |
| logic testbench failures and unknown outputs | 0 | 0 | | Icarus, RTL and routed netlist |
| worst slack, slow and fast corners | at least 0 | 0.160 ns (hold, fast) | | OpenROAD flow |
| detailed-route violations | 0 | 0 | | OpenROAD flow |

signoff prints these rows as met "on the schematic", because the inductors and the select cells have
no layout; the stages (with the three shunt capacitors drawn), the bias block and the ESD pairs in the
same netlist are the extracted ones.
The RF rows are referred to the chip's pads (pad 1, the estimate) unless a pad is named. Against the
plan's targets, S11 misses -9 dB (schematic -7.2 dB at ff_cold with pad 2, extracted -8.1 dB at
ss_hot with pad 0), the worst-corner noise figure misses 4.2 dB by 0.07 dB, the spread of
band-minimum S21 over the five corners is 4.30 dB against 4 dB, and the bare schematic with the
spiral and flat-q laws at twice the specified q falls to K of 0.53 at ff_hot without return
inductance (0.25 at the hot range crossing). The output detector is not built, and the 00 reading
leaks 1.26 uA at ff_hot against the plan's 1 uA. Each stands in signoff/pending with its figure,
which CI prints after the verdict, as does the stretch IIP3. The design notes and the design review (doc/) give the runs behind each change.
The Touchstone files, the S-parameter and noise-figure curves and every record in doc/records were
made again on the present circuit with the shunts drawn, except the supply and bias-sweep records
(r1, r2), the function-cost record (r6), the gain split and the test-pin budget, which predate the
RF pins.

## Test-mux logic

The select decoder is rtl/testsel.sv. It asserts en1 for test_sel 01, en2 for 10 and en3 for 11, and
none of them for 00. en3 is meant to enable an output detector whose collector goes to test_out. The
detector is not built yet, so en3 is left open in cells/snowlark.sp and 11 still turns the mux off. The
pull-downs that read open pins as 00 are the transistor cell selpull, outside the synthesised logic.

flow/flow.sh runs the stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) on the decoder in
build/flow, or in the sign-off run's own folder. It repairs at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners and times the routed design with its extracted wires at both, setup
and hold, with a 5% derate. The decoder has no clock, so flow/constraint.sdc bounds test_sel to every
enable with a 10 ns virtual clock. The flow puts a buffer on every port, so the routed netlist has
two nor2b cells, an and2 cell and five buffers. `make flow` copies that netlist to
flow/testsel_final.v and generates cells/testsel.sp from it (snowlark/netlist.py), which every
whole-circuit bench then simulates. Run by signoff, the flow fails if either committed file differs
from its own result.

benches/logic.sh runs the testbench benches/logic/testsel_tb.sv in Icarus Verilog on the RTL and on
flow/testsel_final.v with the kit's cell models. It checks every code and every change between two
codes in both orders against a reference decode of the three enables, and counts unknown outputs from
power-up, with both pins left to the pull-downs, onward. `make logic` runs it.

| figure | specification | result | command |
| --- | --- | --- | --- |
| testbench failures, RTL and netlist | 0 | 0 | `signoff sim signoff/snowlark.toml logic` |
| unknown outputs, RTL and netlist | 0 | 0 | `signoff sim signoff/snowlark.toml logic` |
| worst slack, slow corner | at least 0 | 0.360 ns (hold, en1) | `signoff sim signoff/snowlark.toml flow` |
| worst slack, fast corner | at least 0 | 0.160 ns (hold, en1) | `signoff sim signoff/snowlark.toml flow` |
| detailed-route violations | 0 | 0 | `signoff sim signoff/snowlark.toml flow` |

`make logic` and `make flow` give the same figures. The flow took 41 to 43 s of wall time on this
machine with two cores.

## Use

`make sim` prints the typical S-parameters, noise figure and power. `make returns` prints the estimated
inductance of each stage's emitter return, segment by segment. `make pads` prints the capacitance of
the RF bondpad to the substrate, from the kit's bondpad and its typical layer stack, and the series
resistance that gives it a q of 10 at 10 GHz. `make logic` and `make flow` run the decoder's testbench
and its flow outside signoff. `make test` is what CI runs: the pytest tests of the measurement code,
then `signoff run` on every configuration in signoff/, then the open items in signoff/pending.
`make review` writes the review records in doc/records (outside CI, about half an hour).
The figures for the datasheet come from the extracted core and are made outside CI too:
`make testpin-table` (test-pin readings by select code, their mismatch spread and settling, about 45
minutes), `make testpin-open` (a stage selected with test_out open), `make nf-curve` (noise figure from
8 to 12 GHz), `make plots` (the Touchstone files in doc/touchstone and their plot), `make
characteristics` (the datasheet table at every corner), `make model-sweep` and `make twotone` (the
model over temperature and rail, and its IIP3 against a two-tone transient), `make crossings` (range
crossings on the schematic and the extracted core), `make r3`, `make testpin-budget` and `make
gain-split`. Each writes its record in doc/records, its plot in doc/plots or both. `JOBS` sets how many
simulations a target runs at once (2 by default). The plots need matplotlib, which CI does not install.
With both views, `make test` used 8,560 s of CPU time (signoff/snowlark.toml 5,840 s,
signoff/snowlark_schematic.toml 2,580 s, signoff/snowlark_core.toml 117 s, pytest and layout 18 s),
so it needs at least 18 minutes on 8 cores. The brown-out testbench and the faults lg_value and lc1_value
failed early in that run and add about 540 s when they run. On this machine, shared with other
simulations at a load average of 12 to 16, the same run took 37 minutes of wall time.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT
(its OSDI models are loaded by the sign-off tool), Python 3 with numpy, scipy, scikit-rf and pytest
(requirements.txt), Icarus Verilog 12 or later, OpenROAD-flow-scripts with its openroad and yosys
(found through $FLOW_HOME, /opt/orfs/flow by default), and `signoff`, the project's sign-off tool.
`signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| cells/ | one subcircuit a block, hand-written except testsel.sp, which the flow generates |
| rtl/ | SystemVerilog of the test-mux decoder |
| flow/ | the decoder's OpenROAD flow script, its settings and constraints, and its routed netlist |
| benches/ | ngspice testbenches of the sign-off configuration and the decoder's Icarus testbench (benches/logic); benches/blocks holds block testbenches run outside it |
| snowlark/ | measurement code (S-parameters, K, noise figure, tone gain, settling, flow figures) run as the benches' post scripts, and the netlist generator |
| signoff/ | the sign-off configurations (extracted core, schematic, drawn blocks), the locked limits and the open items |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| scripts/ | generators and review-record helpers |
| doc/ | design notes, design review, review records, plots and Touchstone files |
