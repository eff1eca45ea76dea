# snowlark

snowlark is an X-band low-noise amplifier hard macro on IHP SG13G2 for the receive path of a radar or
satellite transceiver. Two npn13G2 common-emitter stages run in weak saturation from a 0.5 V collector
rail, so their base-collector junctions are slightly forward. A self-biased PTAT mirror on the 3.3 V
bias rail sets each stage's current, which holds gm and so the gain flat from -40 to 125 C. A test mux
puts a 1:20 replica of either stage's collector current on one pin, so a tester reads both bias
currents at DC.

```
 rf_in ── Cin ── Lg ──┬── stage 1 ──┬── Lc1 ── sup1           sup2 ── Lc2 ──┬── Co ── Lo ──┬── rf_out
                      │  20 units   │                                       │              Csh
            bias1 ─RB─┤  ballast to gnd, Ce ── Le to gnd                    │
                      │             └── Cc ──┬── Rs ── stage 2 ─────────────┘
                      │                      Ci        20 units, ballast ‖ Ce
                      │                        bias2 ─RB─┘
 sup1, sup2: own 20 pF decoupling, fed from vcc through 5 ohm
 bias (vbias): PTAT core 4:32 with rppd, hv nMOS cascodes, cascoded hv PMOS mirror, start-up latch,
               one reference unit per stage
 replica k: one unit beside stage k, base through 20 RB, emitter through its ballast and an
            sg13_lv switch, collector to test_out
 testsel and selpull (vdig): test_sel[1:0] to en1, en2, with pull-downs outside the decoder
```

The inductors (Lg, Le, Lc1, Lc2, Lo) are lumped models with a q of 10 at 10 GHz and sit outside the
drawn core. Everything else is the core.

## Pins

| pin | kind | range | use |
| --- | --- | --- | --- |
| rf_in | RF input | 50 ohm | dc-blocked inside |
| rf_out | RF output | 50 ohm | dc-blocked inside |
| vcc | supply | 0.45 to 0.65 V, 0.5 typical | collector rail of both stages |
| vbias | supply | 3.0 to 3.6 V, 3.3 typical | bias rail, sg13_hv devices only |
| vdig | supply | 1.08 to 1.32 V, 1.2 typical | test-mux logic and switch gates |
| gnd | ground | | emitters, substrate, logic ground |
| test_sel[1:0] | static input | vdig CMOS, pulled down | 00 off, 01 stage 1, 10 stage 2, 11 off |
| test_out | analog output | forced to vcc by the tester | selected replica's collector current |

## Results

All figures come from the schematic (no layout is drawn yet) and were made by `make test`, that is
`signoff run signoff/snowlark.toml`, on a clean clone of the circuits and benches as committed here. The typical column is the tt
corner (vcc 0.5 V, vbias 3.3 V, 27 C). The worst column is the worst over the five corners with the
corner named; mismatch rows take the worst of their samples.

| figure | specification | typical (tt) | worst | status |
| --- | --- | --- | --- | --- |
| S21, 9.5 to 10.5 GHz, lowest | at least 10 dB | 16.64 dB | 11.62 dB (ss_hot) | met |
| noise figure at 10 GHz | at most 5.0 dB | 2.67 dB | 4.06 dB (ss_hot) | met |
| S11, 9.5 to 10.5 GHz, highest | at most -7 dB | -8.94 dB | -5.69 dB (ff_cold) | missed at ff_cold and ss_hot |
| Rollett K, 0.1 to 40 GHz, every mux state | above 1 | 4.25 | 3.92 (ff_cold, mux on) | met |
| \|delta\|, 0.1 to 40 GHz, every mux state | below 1 | 0.988 | 0.989 (ff_hot) | met |
| start-up settling after a 10 us ramp | within 2 us | 0 us | 0 us (all 24 cases) | met |
| test-pin error, 30 samples, worst stage | within 10% | 9.57% | 9.77% (ff_cold, sample 11) | met |
| S21 shift at 10 GHz with the mux on | at most 0.2 dB | 0.008 dB | 0.020 dB (ss_hot) | met |
| total power, mux off | at most 5 mW | 3.79 mW | (typical only) | met |
| whole-circuit tone gain, every mux state | at least 10 dB | 16.90 dB | (typical only) | met |
| 10 GHz tone gain from the operating point | at least 10 dB | 17.01 dB | 12.39 dB (ss_hot) | met |
| noise figure, stretch row (extracted core) | at most 3.5 dB | 2.67 dB (schematic) | | schematic only |
| model agreement, IIP3, logic and flow rows | | | | not built yet |

Against the plan's typical targets, the noise figure of 2.67 dB meets 3.0 dB, while S21 (16.64 dB
against 17 dB) and power (3.79 mW against 3.5 mW, of which vcc takes 2.71 mW and vbias 1.08 mW) miss
them. The project's own rows (interstage encirclements, open select pins, headroom, supply step and
the mismatch rows of S21, K and noise figure at every corner) are all met. Every open item is in
signoff/pending, which CI prints after the verdict.

![S21, S11 and S22 at the five corners, schematic](doc/plots/sparameters.png)

Touchstone files of the schematic at the five corners, mux off, are in doc/touchstone, made by
`make touchstone` from the sp testbench. `make plots` draws the plot from them.

## Use

`make sim` prints the typical S-parameters, noise figure and power. `make test` is what CI runs: the
pytest tests of the measurement code, then `signoff run` on every configuration in signoff/, then the
open items in signoff/pending. `make review` writes the review records in doc/records (outside CI, about
half an hour).

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT
(its OSDI models are loaded by the sign-off tool), Python 3 with numpy, scipy, scikit-rf and pytest
(requirements.txt), and `signoff`, the project's sign-off tool. `signoff` judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| cells/ | one hand-written subcircuit a block |
| benches/ | ngspice testbenches of the sign-off configuration; benches/blocks holds block testbenches run outside it |
| snowlark/ | measurement code (S-parameters, K, noise figure, tone gain, settling) run as the benches' post scripts |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| scripts/ | generators and review-record helpers |
| doc/ | design notes, design review, review records, plots and Touchstone files |
