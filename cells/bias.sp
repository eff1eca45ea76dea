.subckt bias vbias bias1 bias2 gnd

* ptat core
* four small units against 32 large ones (n = 8), because one small unit alone would give iptat a sigma near 5%
xq_small1 base base gnd gnd npn13G2 Nx=1
xq_small2 base base gnd gnd npn13G2 Nx=1
xq_small3 base base gnd gnd npn13G2 Nx=1
xq_small4 base base gnd gnd npn13G2 Nx=1
xq_large1 col2 base emit2 gnd bias_large
xq_large2 col2 base emit2 gnd bias_large
xq_large3 col2 base emit2 gnd bias_large
xq_large4 col2 base emit2 gnd bias_large
* vt ln 8 across 2.65 kohm, 20 uA at 27 C
xr_ptat1 emit2 ptat_mid gnd rppd w=2u l=10u
xr_ptat2 ptat_mid gnd gnd rppd w=2u l=10u

* nmos cascodes
* the diode puts ngate one vgs above base, so col2 sits near base and no core npn sees more than one vbe
xm_ndiode ngate ngate base gnd sg13_hv_nmos w=4u l=1u
xm_ncasc pgate ngate col2 gnd sg13_hv_nmos w=4u l=1u

* core mirror, two 10 uA units a side
* pgate is taken below the cascode (wide swing), so every long mirror device sees the same vds at any vbias
xm_left1 left_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_left_casc1 ngate pcasc left_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_left2 left_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_left_casc2 ngate pcasc left_mid2 vbias sg13_hv_pmos w=8u l=1u
xm_right1 right_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_right_casc1 pgate pcasc right_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_right2 right_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_right_casc2 pgate pcasc right_mid2 vbias sg13_hv_pmos w=8u l=1u

* pmos cascode gate
* a small-side unit sinks 5 uA, and the long diode drops about 0.5 V more than a cascode vgs to keep the mirror devices saturated
xq_casc casc_col base gnd gnd npn13G2 Nx=1
xm_casc_n pcasc ngate casc_col gnd sg13_hv_nmos w=1u l=1u
xm_casc_p pcasc pcasc vbias vbias sg13_hv_pmos w=2u l=4u

* start-up
* kick feeds base from the cascode-gate diode while ngate is low. The pull path reaches kick through a pmos
* diode and a long pmos gated by ngate, so it conducts with the core off and is cut off once ngate sits
* a vbe and a vgs above ground (under 0.3 uA left at ff 125 C, 3.6 V). sense then holds kick at base.
* sense is referred to base, not ground, because ngate floats up to 0.7 V during a fast ramp with the
* core still off. The diode and the pull sit in their own wells, so body effect does not starve the path
* at ss -40 C and 3.0 V. The long kick limits the first rush of core current, without which the
* transient at -40 C stops with "timestep too small". Pulling pcasc rather than pgate turns the
* cascodes on without driving every mirror device hard
xm_start_dio start_top start_top vbias vbias sg13_hv_pmos w=1u l=2u
xm_pull kick ngate start_top start_top sg13_hv_pmos w=1u l=20u
xm_sense kick ngate base gnd sg13_hv_nmos w=4u l=1u
xm_kick pcasc kick base gnd sg13_hv_nmos w=1u l=5u

* stage 1 reference
* a stage copies its reference unit as in Chapter IV of "Using Complementary Silicon-Germanium Transistors
* for Design of High-Performance RF Front-Ends". A reference unit runs at 1/k of a stage unit (30 uA from
* three mirror units, k = 4 here and 5 in stage 2) and keeps the stage unit's base voltage: its ballast is
* k stage ballasts plus k VT ln(k) / I_unit, a fixed share of the ptat resistor (0.444 here, 0.516 in
* stage 2), and its base feed is k times 20 base resistors.
* the follower drives the bias line from vbias, because the 20 stage base currents would otherwise come
* out of the 30 uA reference (9% at tt, 22% at ss_hot). The ngate cascode keeps the reference vce near
* 0.6 V under the follower's gate. A small-side device of Nx = 3 loads the follower with 15 uA, since its gm
* against the bias-line decoupling sets the reference loop's second pole. Three Nx = 1 devices in its
* place left the operating point at ss_cold without a solution
xm_out1_1 out1_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc1 ref1_top pcasc out1_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_out1_2 out1_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc2 ref1_top pcasc out1_mid2 vbias sg13_hv_pmos w=8u l=1u
xm_out1_3 out1_mid3 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc3 ref1_top pcasc out1_mid3 vbias sg13_hv_pmos w=8u l=1u
xm_ref1_casc ref1_top ngate ref1_col gnd sg13_hv_nmos w=4u l=1u
xq_ref1 ref1_col ref1_base ref1_emit0 gnd npn13G2 Nx=1
xm_ref1_follow vbias ref1_top bias1 gnd sg13_hv_nmos w=4u l=1u
xq_ref1_sink bias1 base gnd gnd npn13G2 Nx=3
* stage 1 ballast, 22 segments and a half segment of two in parallel, set by simulation so that the stage
* carries 80 reference currents at tt, since the ideal 22 segments left it 2% low
xr_ref1_ballast ref1_emit0 ref1_emit22 gnd bias_ref1_ballast
xr_ref1_emit23 ref1_emit22 gnd gnd rppd w=4u l=2.76u
xr_ref1_emit24 ref1_emit22 gnd gnd rppd w=4u l=2.76u
* 80 stage 1 base resistors in series
xr_ref1_feed bias1 ref1_base gnd bias_ref1_feed

* stage 2 reference
xm_out2_1 out2_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc1 ref2_top pcasc out2_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_out2_2 out2_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc2 ref2_top pcasc out2_mid2 vbias sg13_hv_pmos w=8u l=1u
xm_out2_3 out2_mid3 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc3 ref2_top pcasc out2_mid3 vbias sg13_hv_pmos w=8u l=1u
xm_ref2_casc ref2_top ngate ref2_col gnd sg13_hv_nmos w=4u l=1u
xq_ref2 ref2_col ref2_base ref2_emit0 gnd npn13G2 Nx=1
xm_ref2_follow vbias ref2_top bias2 gnd sg13_hv_nmos w=4u l=1u
xq_ref2_sink bias2 base gnd gnd npn13G2 Nx=3
* 29 stage 2 ballast segments, 20 for five unit ballasts and 9 for 1370 ohm (4529 ohm against 4493)
xr_ref2_ballast ref2_emit0 gnd gnd bias_ref2_ballast
* 100 stage 2 base resistors in series
xr_ref2_feed bias2 ref2_base gnd bias_ref2_feed

* decoupling, 2 pF each
* the follower output is the loop's second pole, so the lines carry no more than this
xc_bias1 bias1 gnd cap_cmim w=36.5u l=36.5u
xc_bias2 bias2 gnd cap_cmim w=36.5u l=36.5u
* ref_top sets the dominant pole of the reference loop, 10 pF against 0.19 mS of degenerated reference gm
* two plates each, as one 82 um plate breaks the kit's 5625 um2 limit per mim device
xc_ref1_top1 ref1_top gnd cap_cmim w=58u l=58u
xc_ref1_top2 ref1_top gnd cap_cmim w=58u l=58u
xc_ref2_top1 ref2_top gnd cap_cmim w=58u l=58u
xc_ref2_top2 ref2_top gnd cap_cmim w=58u l=58u

.ends bias

.subckt bias_large col base emit sub
xq1 col base emit sub npn13G2 Nx=1
xq2 col base emit sub npn13G2 Nx=1
xq3 col base emit sub npn13G2 Nx=1
xq4 col base emit sub npn13G2 Nx=1
xq5 col base emit sub npn13G2 Nx=1
xq6 col base emit sub npn13G2 Nx=1
xq7 col base emit sub npn13G2 Nx=1
xq8 col base emit sub npn13G2 Nx=1
.ends

.subckt bias_ref1_ballast top bottom sub
xunit1 top n1 sub bias_ballast1
xunit2 n1 n2 sub bias_ballast1
xunit3 n2 n3 sub bias_ballast1
xunit4 n3 n4 sub bias_ballast1
xr1 n4 n5 sub rppd w=4u l=2.76u
xr2 n5 n6 sub rppd w=4u l=2.76u
xr3 n6 n7 sub rppd w=4u l=2.76u
xr4 n7 n8 sub rppd w=4u l=2.76u
xr5 n8 n9 sub rppd w=4u l=2.76u
xr6 n9 bottom sub rppd w=4u l=2.76u
.ends

.subckt bias_ref2_ballast top bottom sub
xunit1 top n1 sub bias_ballast2
xunit2 n1 n2 sub bias_ballast2
xunit3 n2 n3 sub bias_ballast2
xunit4 n3 n4 sub bias_ballast2
xunit5 n4 n5 sub bias_ballast2
xr1 n5 n6 sub rppd w=4u l=2.14u
xr2 n6 n7 sub rppd w=4u l=2.14u
xr3 n7 n8 sub rppd w=4u l=2.14u
xr4 n8 n9 sub rppd w=4u l=2.14u
xr5 n9 n10 sub rppd w=4u l=2.14u
xr6 n10 n11 sub rppd w=4u l=2.14u
xr7 n11 n12 sub rppd w=4u l=2.14u
xr8 n12 n13 sub rppd w=4u l=2.14u
xr9 n13 bottom sub rppd w=4u l=2.14u
.ends

.subckt bias_ref1_feed top bottom sub
xfeed1 top n1 sub bias_feed1
xfeed2 n1 n2 sub bias_feed1
xfeed3 n2 n3 sub bias_feed1
xfeed4 n3 bottom sub bias_feed1
.ends

.subckt bias_ref2_feed top bottom sub
xfeed1 top n1 sub bias_feed2
xfeed2 n1 n2 sub bias_feed2
xfeed3 n2 n3 sub bias_feed2
xfeed4 n3 n4 sub bias_feed2
xfeed5 n4 bottom sub bias_feed2
.ends

.subckt bias_ballast1 top bottom sub
* a stage 1 unit ballast, as lna_stage1_ballast
xr1 top n1 sub rppd w=4u l=2.76u
xr2 n1 n2 sub rppd w=4u l=2.76u
xr3 n2 n3 sub rppd w=4u l=2.76u
xr4 n3 bottom sub rppd w=4u l=2.76u
.ends

.subckt bias_ballast2 top bottom sub
* a stage 2 unit ballast, as lna_stage2_ballast
xr1 top n1 sub rppd w=4u l=2.14u
xr2 n1 n2 sub rppd w=4u l=2.14u
xr3 n2 n3 sub rppd w=4u l=2.14u
xr4 n3 bottom sub rppd w=4u l=2.14u
.ends

.subckt bias_feed1 top bottom sub
* 20 stage 1 base resistors, as the replica's feed
xr1 top n1 sub rppd w=0.5u l=9.6u
xr2 n1 n2 sub rppd w=0.5u l=9.6u
xr3 n2 n3 sub rppd w=0.5u l=9.6u
xr4 n3 n4 sub rppd w=0.5u l=9.6u
xr5 n4 n5 sub rppd w=0.5u l=9.6u
xr6 n5 n6 sub rppd w=0.5u l=9.6u
xr7 n6 n7 sub rppd w=0.5u l=9.6u
xr8 n7 n8 sub rppd w=0.5u l=9.6u
xr9 n8 n9 sub rppd w=0.5u l=9.6u
xr10 n9 n10 sub rppd w=0.5u l=9.6u
xr11 n10 n11 sub rppd w=0.5u l=9.6u
xr12 n11 n12 sub rppd w=0.5u l=9.6u
xr13 n12 n13 sub rppd w=0.5u l=9.6u
xr14 n13 n14 sub rppd w=0.5u l=9.6u
xr15 n14 n15 sub rppd w=0.5u l=9.6u
xr16 n15 n16 sub rppd w=0.5u l=9.6u
xr17 n16 n17 sub rppd w=0.5u l=9.6u
xr18 n17 n18 sub rppd w=0.5u l=9.6u
xr19 n18 n19 sub rppd w=0.5u l=9.6u
xr20 n19 bottom sub rppd w=0.5u l=9.6u
.ends

.subckt bias_feed2 top bottom sub
* 20 stage 2 base resistors, as the replica's feed
xr1 top n1 sub rppd w=0.5u l=3.8u
xr2 n1 n2 sub rppd w=0.5u l=3.8u
xr3 n2 n3 sub rppd w=0.5u l=3.8u
xr4 n3 n4 sub rppd w=0.5u l=3.8u
xr5 n4 n5 sub rppd w=0.5u l=3.8u
xr6 n5 n6 sub rppd w=0.5u l=3.8u
xr7 n6 n7 sub rppd w=0.5u l=3.8u
xr8 n7 n8 sub rppd w=0.5u l=3.8u
xr9 n8 n9 sub rppd w=0.5u l=3.8u
xr10 n9 n10 sub rppd w=0.5u l=3.8u
xr11 n10 n11 sub rppd w=0.5u l=3.8u
xr12 n11 n12 sub rppd w=0.5u l=3.8u
xr13 n12 n13 sub rppd w=0.5u l=3.8u
xr14 n13 n14 sub rppd w=0.5u l=3.8u
xr15 n14 n15 sub rppd w=0.5u l=3.8u
xr16 n15 n16 sub rppd w=0.5u l=3.8u
xr17 n16 n17 sub rppd w=0.5u l=3.8u
xr18 n17 n18 sub rppd w=0.5u l=3.8u
xr19 n18 n19 sub rppd w=0.5u l=3.8u
xr20 n19 bottom sub rppd w=0.5u l=3.8u
.ends
