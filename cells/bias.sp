.subckt bias vbias bias1 bias2 gnd

* ptat core
* four small units against 32 large ones (n = 8), because one small unit alone would give iptat a sigma near 5%
xq_small1 base base gnd gnd npn13G2 Nx=1
xq_small2 base base gnd gnd npn13G2 Nx=1
xq_small3 base base gnd gnd npn13G2 Nx=1
xq_small4 base base gnd gnd npn13G2 Nx=1
xq_large1 col2 base emit2 gnd npn13G2 Nx=1
xq_large2 col2 base emit2 gnd npn13G2 Nx=1
xq_large3 col2 base emit2 gnd npn13G2 Nx=1
xq_large4 col2 base emit2 gnd npn13G2 Nx=1
xq_large5 col2 base emit2 gnd npn13G2 Nx=1
xq_large6 col2 base emit2 gnd npn13G2 Nx=1
xq_large7 col2 base emit2 gnd npn13G2 Nx=1
xq_large8 col2 base emit2 gnd npn13G2 Nx=1
xq_large9 col2 base emit2 gnd npn13G2 Nx=1
xq_large10 col2 base emit2 gnd npn13G2 Nx=1
xq_large11 col2 base emit2 gnd npn13G2 Nx=1
xq_large12 col2 base emit2 gnd npn13G2 Nx=1
xq_large13 col2 base emit2 gnd npn13G2 Nx=1
xq_large14 col2 base emit2 gnd npn13G2 Nx=1
xq_large15 col2 base emit2 gnd npn13G2 Nx=1
xq_large16 col2 base emit2 gnd npn13G2 Nx=1
xq_large17 col2 base emit2 gnd npn13G2 Nx=1
xq_large18 col2 base emit2 gnd npn13G2 Nx=1
xq_large19 col2 base emit2 gnd npn13G2 Nx=1
xq_large20 col2 base emit2 gnd npn13G2 Nx=1
xq_large21 col2 base emit2 gnd npn13G2 Nx=1
xq_large22 col2 base emit2 gnd npn13G2 Nx=1
xq_large23 col2 base emit2 gnd npn13G2 Nx=1
xq_large24 col2 base emit2 gnd npn13G2 Nx=1
xq_large25 col2 base emit2 gnd npn13G2 Nx=1
xq_large26 col2 base emit2 gnd npn13G2 Nx=1
xq_large27 col2 base emit2 gnd npn13G2 Nx=1
xq_large28 col2 base emit2 gnd npn13G2 Nx=1
xq_large29 col2 base emit2 gnd npn13G2 Nx=1
xq_large30 col2 base emit2 gnd npn13G2 Nx=1
xq_large31 col2 base emit2 gnd npn13G2 Nx=1
xq_large32 col2 base emit2 gnd npn13G2 Nx=1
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
xr_ref1_emit1 ref1_emit0 ref1_emit1 gnd rppd w=4u l=2.76u
xr_ref1_emit2 ref1_emit1 ref1_emit2 gnd rppd w=4u l=2.76u
xr_ref1_emit3 ref1_emit2 ref1_emit3 gnd rppd w=4u l=2.76u
xr_ref1_emit4 ref1_emit3 ref1_emit4 gnd rppd w=4u l=2.76u
xr_ref1_emit5 ref1_emit4 ref1_emit5 gnd rppd w=4u l=2.76u
xr_ref1_emit6 ref1_emit5 ref1_emit6 gnd rppd w=4u l=2.76u
xr_ref1_emit7 ref1_emit6 ref1_emit7 gnd rppd w=4u l=2.76u
xr_ref1_emit8 ref1_emit7 ref1_emit8 gnd rppd w=4u l=2.76u
xr_ref1_emit9 ref1_emit8 ref1_emit9 gnd rppd w=4u l=2.76u
xr_ref1_emit10 ref1_emit9 ref1_emit10 gnd rppd w=4u l=2.76u
xr_ref1_emit11 ref1_emit10 ref1_emit11 gnd rppd w=4u l=2.76u
xr_ref1_emit12 ref1_emit11 ref1_emit12 gnd rppd w=4u l=2.76u
xr_ref1_emit13 ref1_emit12 ref1_emit13 gnd rppd w=4u l=2.76u
xr_ref1_emit14 ref1_emit13 ref1_emit14 gnd rppd w=4u l=2.76u
xr_ref1_emit15 ref1_emit14 ref1_emit15 gnd rppd w=4u l=2.76u
xr_ref1_emit16 ref1_emit15 ref1_emit16 gnd rppd w=4u l=2.76u
xr_ref1_emit17 ref1_emit16 ref1_emit17 gnd rppd w=4u l=2.76u
xr_ref1_emit18 ref1_emit17 ref1_emit18 gnd rppd w=4u l=2.76u
xr_ref1_emit19 ref1_emit18 ref1_emit19 gnd rppd w=4u l=2.76u
xr_ref1_emit20 ref1_emit19 ref1_emit20 gnd rppd w=4u l=2.76u
xr_ref1_emit21 ref1_emit20 ref1_emit21 gnd rppd w=4u l=2.76u
xr_ref1_emit22 ref1_emit21 ref1_emit22 gnd rppd w=4u l=2.76u
xr_ref1_emit23 ref1_emit22 gnd gnd rppd w=4u l=2.76u
xr_ref1_emit24 ref1_emit22 gnd gnd rppd w=4u l=2.76u
* 80 stage 1 base resistors in series
xr_ref1_base1 bias1 ref1_base1 gnd rppd w=0.5u l=9.6u
xr_ref1_base2 ref1_base1 ref1_base2 gnd rppd w=0.5u l=9.6u
xr_ref1_base3 ref1_base2 ref1_base3 gnd rppd w=0.5u l=9.6u
xr_ref1_base4 ref1_base3 ref1_base4 gnd rppd w=0.5u l=9.6u
xr_ref1_base5 ref1_base4 ref1_base5 gnd rppd w=0.5u l=9.6u
xr_ref1_base6 ref1_base5 ref1_base6 gnd rppd w=0.5u l=9.6u
xr_ref1_base7 ref1_base6 ref1_base7 gnd rppd w=0.5u l=9.6u
xr_ref1_base8 ref1_base7 ref1_base8 gnd rppd w=0.5u l=9.6u
xr_ref1_base9 ref1_base8 ref1_base9 gnd rppd w=0.5u l=9.6u
xr_ref1_base10 ref1_base9 ref1_base10 gnd rppd w=0.5u l=9.6u
xr_ref1_base11 ref1_base10 ref1_base11 gnd rppd w=0.5u l=9.6u
xr_ref1_base12 ref1_base11 ref1_base12 gnd rppd w=0.5u l=9.6u
xr_ref1_base13 ref1_base12 ref1_base13 gnd rppd w=0.5u l=9.6u
xr_ref1_base14 ref1_base13 ref1_base14 gnd rppd w=0.5u l=9.6u
xr_ref1_base15 ref1_base14 ref1_base15 gnd rppd w=0.5u l=9.6u
xr_ref1_base16 ref1_base15 ref1_base16 gnd rppd w=0.5u l=9.6u
xr_ref1_base17 ref1_base16 ref1_base17 gnd rppd w=0.5u l=9.6u
xr_ref1_base18 ref1_base17 ref1_base18 gnd rppd w=0.5u l=9.6u
xr_ref1_base19 ref1_base18 ref1_base19 gnd rppd w=0.5u l=9.6u
xr_ref1_base20 ref1_base19 ref1_base20 gnd rppd w=0.5u l=9.6u
xr_ref1_base21 ref1_base20 ref1_base21 gnd rppd w=0.5u l=9.6u
xr_ref1_base22 ref1_base21 ref1_base22 gnd rppd w=0.5u l=9.6u
xr_ref1_base23 ref1_base22 ref1_base23 gnd rppd w=0.5u l=9.6u
xr_ref1_base24 ref1_base23 ref1_base24 gnd rppd w=0.5u l=9.6u
xr_ref1_base25 ref1_base24 ref1_base25 gnd rppd w=0.5u l=9.6u
xr_ref1_base26 ref1_base25 ref1_base26 gnd rppd w=0.5u l=9.6u
xr_ref1_base27 ref1_base26 ref1_base27 gnd rppd w=0.5u l=9.6u
xr_ref1_base28 ref1_base27 ref1_base28 gnd rppd w=0.5u l=9.6u
xr_ref1_base29 ref1_base28 ref1_base29 gnd rppd w=0.5u l=9.6u
xr_ref1_base30 ref1_base29 ref1_base30 gnd rppd w=0.5u l=9.6u
xr_ref1_base31 ref1_base30 ref1_base31 gnd rppd w=0.5u l=9.6u
xr_ref1_base32 ref1_base31 ref1_base32 gnd rppd w=0.5u l=9.6u
xr_ref1_base33 ref1_base32 ref1_base33 gnd rppd w=0.5u l=9.6u
xr_ref1_base34 ref1_base33 ref1_base34 gnd rppd w=0.5u l=9.6u
xr_ref1_base35 ref1_base34 ref1_base35 gnd rppd w=0.5u l=9.6u
xr_ref1_base36 ref1_base35 ref1_base36 gnd rppd w=0.5u l=9.6u
xr_ref1_base37 ref1_base36 ref1_base37 gnd rppd w=0.5u l=9.6u
xr_ref1_base38 ref1_base37 ref1_base38 gnd rppd w=0.5u l=9.6u
xr_ref1_base39 ref1_base38 ref1_base39 gnd rppd w=0.5u l=9.6u
xr_ref1_base40 ref1_base39 ref1_base40 gnd rppd w=0.5u l=9.6u
xr_ref1_base41 ref1_base40 ref1_base41 gnd rppd w=0.5u l=9.6u
xr_ref1_base42 ref1_base41 ref1_base42 gnd rppd w=0.5u l=9.6u
xr_ref1_base43 ref1_base42 ref1_base43 gnd rppd w=0.5u l=9.6u
xr_ref1_base44 ref1_base43 ref1_base44 gnd rppd w=0.5u l=9.6u
xr_ref1_base45 ref1_base44 ref1_base45 gnd rppd w=0.5u l=9.6u
xr_ref1_base46 ref1_base45 ref1_base46 gnd rppd w=0.5u l=9.6u
xr_ref1_base47 ref1_base46 ref1_base47 gnd rppd w=0.5u l=9.6u
xr_ref1_base48 ref1_base47 ref1_base48 gnd rppd w=0.5u l=9.6u
xr_ref1_base49 ref1_base48 ref1_base49 gnd rppd w=0.5u l=9.6u
xr_ref1_base50 ref1_base49 ref1_base50 gnd rppd w=0.5u l=9.6u
xr_ref1_base51 ref1_base50 ref1_base51 gnd rppd w=0.5u l=9.6u
xr_ref1_base52 ref1_base51 ref1_base52 gnd rppd w=0.5u l=9.6u
xr_ref1_base53 ref1_base52 ref1_base53 gnd rppd w=0.5u l=9.6u
xr_ref1_base54 ref1_base53 ref1_base54 gnd rppd w=0.5u l=9.6u
xr_ref1_base55 ref1_base54 ref1_base55 gnd rppd w=0.5u l=9.6u
xr_ref1_base56 ref1_base55 ref1_base56 gnd rppd w=0.5u l=9.6u
xr_ref1_base57 ref1_base56 ref1_base57 gnd rppd w=0.5u l=9.6u
xr_ref1_base58 ref1_base57 ref1_base58 gnd rppd w=0.5u l=9.6u
xr_ref1_base59 ref1_base58 ref1_base59 gnd rppd w=0.5u l=9.6u
xr_ref1_base60 ref1_base59 ref1_base60 gnd rppd w=0.5u l=9.6u
xr_ref1_base61 ref1_base60 ref1_base61 gnd rppd w=0.5u l=9.6u
xr_ref1_base62 ref1_base61 ref1_base62 gnd rppd w=0.5u l=9.6u
xr_ref1_base63 ref1_base62 ref1_base63 gnd rppd w=0.5u l=9.6u
xr_ref1_base64 ref1_base63 ref1_base64 gnd rppd w=0.5u l=9.6u
xr_ref1_base65 ref1_base64 ref1_base65 gnd rppd w=0.5u l=9.6u
xr_ref1_base66 ref1_base65 ref1_base66 gnd rppd w=0.5u l=9.6u
xr_ref1_base67 ref1_base66 ref1_base67 gnd rppd w=0.5u l=9.6u
xr_ref1_base68 ref1_base67 ref1_base68 gnd rppd w=0.5u l=9.6u
xr_ref1_base69 ref1_base68 ref1_base69 gnd rppd w=0.5u l=9.6u
xr_ref1_base70 ref1_base69 ref1_base70 gnd rppd w=0.5u l=9.6u
xr_ref1_base71 ref1_base70 ref1_base71 gnd rppd w=0.5u l=9.6u
xr_ref1_base72 ref1_base71 ref1_base72 gnd rppd w=0.5u l=9.6u
xr_ref1_base73 ref1_base72 ref1_base73 gnd rppd w=0.5u l=9.6u
xr_ref1_base74 ref1_base73 ref1_base74 gnd rppd w=0.5u l=9.6u
xr_ref1_base75 ref1_base74 ref1_base75 gnd rppd w=0.5u l=9.6u
xr_ref1_base76 ref1_base75 ref1_base76 gnd rppd w=0.5u l=9.6u
xr_ref1_base77 ref1_base76 ref1_base77 gnd rppd w=0.5u l=9.6u
xr_ref1_base78 ref1_base77 ref1_base78 gnd rppd w=0.5u l=9.6u
xr_ref1_base79 ref1_base78 ref1_base79 gnd rppd w=0.5u l=9.6u
xr_ref1_base80 ref1_base79 ref1_base gnd rppd w=0.5u l=9.6u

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
xr_ref2_emit1 ref2_emit0 ref2_emit1 gnd rppd w=4u l=2.14u
xr_ref2_emit2 ref2_emit1 ref2_emit2 gnd rppd w=4u l=2.14u
xr_ref2_emit3 ref2_emit2 ref2_emit3 gnd rppd w=4u l=2.14u
xr_ref2_emit4 ref2_emit3 ref2_emit4 gnd rppd w=4u l=2.14u
xr_ref2_emit5 ref2_emit4 ref2_emit5 gnd rppd w=4u l=2.14u
xr_ref2_emit6 ref2_emit5 ref2_emit6 gnd rppd w=4u l=2.14u
xr_ref2_emit7 ref2_emit6 ref2_emit7 gnd rppd w=4u l=2.14u
xr_ref2_emit8 ref2_emit7 ref2_emit8 gnd rppd w=4u l=2.14u
xr_ref2_emit9 ref2_emit8 ref2_emit9 gnd rppd w=4u l=2.14u
xr_ref2_emit10 ref2_emit9 ref2_emit10 gnd rppd w=4u l=2.14u
xr_ref2_emit11 ref2_emit10 ref2_emit11 gnd rppd w=4u l=2.14u
xr_ref2_emit12 ref2_emit11 ref2_emit12 gnd rppd w=4u l=2.14u
xr_ref2_emit13 ref2_emit12 ref2_emit13 gnd rppd w=4u l=2.14u
xr_ref2_emit14 ref2_emit13 ref2_emit14 gnd rppd w=4u l=2.14u
xr_ref2_emit15 ref2_emit14 ref2_emit15 gnd rppd w=4u l=2.14u
xr_ref2_emit16 ref2_emit15 ref2_emit16 gnd rppd w=4u l=2.14u
xr_ref2_emit17 ref2_emit16 ref2_emit17 gnd rppd w=4u l=2.14u
xr_ref2_emit18 ref2_emit17 ref2_emit18 gnd rppd w=4u l=2.14u
xr_ref2_emit19 ref2_emit18 ref2_emit19 gnd rppd w=4u l=2.14u
xr_ref2_emit20 ref2_emit19 ref2_emit20 gnd rppd w=4u l=2.14u
xr_ref2_emit21 ref2_emit20 ref2_emit21 gnd rppd w=4u l=2.14u
xr_ref2_emit22 ref2_emit21 ref2_emit22 gnd rppd w=4u l=2.14u
xr_ref2_emit23 ref2_emit22 ref2_emit23 gnd rppd w=4u l=2.14u
xr_ref2_emit24 ref2_emit23 ref2_emit24 gnd rppd w=4u l=2.14u
xr_ref2_emit25 ref2_emit24 ref2_emit25 gnd rppd w=4u l=2.14u
xr_ref2_emit26 ref2_emit25 ref2_emit26 gnd rppd w=4u l=2.14u
xr_ref2_emit27 ref2_emit26 ref2_emit27 gnd rppd w=4u l=2.14u
xr_ref2_emit28 ref2_emit27 ref2_emit28 gnd rppd w=4u l=2.14u
xr_ref2_emit29 ref2_emit28 gnd gnd rppd w=4u l=2.14u
* 100 stage 2 base resistors in series
xr_ref2_base1 bias2 ref2_base1 gnd rppd w=0.5u l=3.8u
xr_ref2_base2 ref2_base1 ref2_base2 gnd rppd w=0.5u l=3.8u
xr_ref2_base3 ref2_base2 ref2_base3 gnd rppd w=0.5u l=3.8u
xr_ref2_base4 ref2_base3 ref2_base4 gnd rppd w=0.5u l=3.8u
xr_ref2_base5 ref2_base4 ref2_base5 gnd rppd w=0.5u l=3.8u
xr_ref2_base6 ref2_base5 ref2_base6 gnd rppd w=0.5u l=3.8u
xr_ref2_base7 ref2_base6 ref2_base7 gnd rppd w=0.5u l=3.8u
xr_ref2_base8 ref2_base7 ref2_base8 gnd rppd w=0.5u l=3.8u
xr_ref2_base9 ref2_base8 ref2_base9 gnd rppd w=0.5u l=3.8u
xr_ref2_base10 ref2_base9 ref2_base10 gnd rppd w=0.5u l=3.8u
xr_ref2_base11 ref2_base10 ref2_base11 gnd rppd w=0.5u l=3.8u
xr_ref2_base12 ref2_base11 ref2_base12 gnd rppd w=0.5u l=3.8u
xr_ref2_base13 ref2_base12 ref2_base13 gnd rppd w=0.5u l=3.8u
xr_ref2_base14 ref2_base13 ref2_base14 gnd rppd w=0.5u l=3.8u
xr_ref2_base15 ref2_base14 ref2_base15 gnd rppd w=0.5u l=3.8u
xr_ref2_base16 ref2_base15 ref2_base16 gnd rppd w=0.5u l=3.8u
xr_ref2_base17 ref2_base16 ref2_base17 gnd rppd w=0.5u l=3.8u
xr_ref2_base18 ref2_base17 ref2_base18 gnd rppd w=0.5u l=3.8u
xr_ref2_base19 ref2_base18 ref2_base19 gnd rppd w=0.5u l=3.8u
xr_ref2_base20 ref2_base19 ref2_base20 gnd rppd w=0.5u l=3.8u
xr_ref2_base21 ref2_base20 ref2_base21 gnd rppd w=0.5u l=3.8u
xr_ref2_base22 ref2_base21 ref2_base22 gnd rppd w=0.5u l=3.8u
xr_ref2_base23 ref2_base22 ref2_base23 gnd rppd w=0.5u l=3.8u
xr_ref2_base24 ref2_base23 ref2_base24 gnd rppd w=0.5u l=3.8u
xr_ref2_base25 ref2_base24 ref2_base25 gnd rppd w=0.5u l=3.8u
xr_ref2_base26 ref2_base25 ref2_base26 gnd rppd w=0.5u l=3.8u
xr_ref2_base27 ref2_base26 ref2_base27 gnd rppd w=0.5u l=3.8u
xr_ref2_base28 ref2_base27 ref2_base28 gnd rppd w=0.5u l=3.8u
xr_ref2_base29 ref2_base28 ref2_base29 gnd rppd w=0.5u l=3.8u
xr_ref2_base30 ref2_base29 ref2_base30 gnd rppd w=0.5u l=3.8u
xr_ref2_base31 ref2_base30 ref2_base31 gnd rppd w=0.5u l=3.8u
xr_ref2_base32 ref2_base31 ref2_base32 gnd rppd w=0.5u l=3.8u
xr_ref2_base33 ref2_base32 ref2_base33 gnd rppd w=0.5u l=3.8u
xr_ref2_base34 ref2_base33 ref2_base34 gnd rppd w=0.5u l=3.8u
xr_ref2_base35 ref2_base34 ref2_base35 gnd rppd w=0.5u l=3.8u
xr_ref2_base36 ref2_base35 ref2_base36 gnd rppd w=0.5u l=3.8u
xr_ref2_base37 ref2_base36 ref2_base37 gnd rppd w=0.5u l=3.8u
xr_ref2_base38 ref2_base37 ref2_base38 gnd rppd w=0.5u l=3.8u
xr_ref2_base39 ref2_base38 ref2_base39 gnd rppd w=0.5u l=3.8u
xr_ref2_base40 ref2_base39 ref2_base40 gnd rppd w=0.5u l=3.8u
xr_ref2_base41 ref2_base40 ref2_base41 gnd rppd w=0.5u l=3.8u
xr_ref2_base42 ref2_base41 ref2_base42 gnd rppd w=0.5u l=3.8u
xr_ref2_base43 ref2_base42 ref2_base43 gnd rppd w=0.5u l=3.8u
xr_ref2_base44 ref2_base43 ref2_base44 gnd rppd w=0.5u l=3.8u
xr_ref2_base45 ref2_base44 ref2_base45 gnd rppd w=0.5u l=3.8u
xr_ref2_base46 ref2_base45 ref2_base46 gnd rppd w=0.5u l=3.8u
xr_ref2_base47 ref2_base46 ref2_base47 gnd rppd w=0.5u l=3.8u
xr_ref2_base48 ref2_base47 ref2_base48 gnd rppd w=0.5u l=3.8u
xr_ref2_base49 ref2_base48 ref2_base49 gnd rppd w=0.5u l=3.8u
xr_ref2_base50 ref2_base49 ref2_base50 gnd rppd w=0.5u l=3.8u
xr_ref2_base51 ref2_base50 ref2_base51 gnd rppd w=0.5u l=3.8u
xr_ref2_base52 ref2_base51 ref2_base52 gnd rppd w=0.5u l=3.8u
xr_ref2_base53 ref2_base52 ref2_base53 gnd rppd w=0.5u l=3.8u
xr_ref2_base54 ref2_base53 ref2_base54 gnd rppd w=0.5u l=3.8u
xr_ref2_base55 ref2_base54 ref2_base55 gnd rppd w=0.5u l=3.8u
xr_ref2_base56 ref2_base55 ref2_base56 gnd rppd w=0.5u l=3.8u
xr_ref2_base57 ref2_base56 ref2_base57 gnd rppd w=0.5u l=3.8u
xr_ref2_base58 ref2_base57 ref2_base58 gnd rppd w=0.5u l=3.8u
xr_ref2_base59 ref2_base58 ref2_base59 gnd rppd w=0.5u l=3.8u
xr_ref2_base60 ref2_base59 ref2_base60 gnd rppd w=0.5u l=3.8u
xr_ref2_base61 ref2_base60 ref2_base61 gnd rppd w=0.5u l=3.8u
xr_ref2_base62 ref2_base61 ref2_base62 gnd rppd w=0.5u l=3.8u
xr_ref2_base63 ref2_base62 ref2_base63 gnd rppd w=0.5u l=3.8u
xr_ref2_base64 ref2_base63 ref2_base64 gnd rppd w=0.5u l=3.8u
xr_ref2_base65 ref2_base64 ref2_base65 gnd rppd w=0.5u l=3.8u
xr_ref2_base66 ref2_base65 ref2_base66 gnd rppd w=0.5u l=3.8u
xr_ref2_base67 ref2_base66 ref2_base67 gnd rppd w=0.5u l=3.8u
xr_ref2_base68 ref2_base67 ref2_base68 gnd rppd w=0.5u l=3.8u
xr_ref2_base69 ref2_base68 ref2_base69 gnd rppd w=0.5u l=3.8u
xr_ref2_base70 ref2_base69 ref2_base70 gnd rppd w=0.5u l=3.8u
xr_ref2_base71 ref2_base70 ref2_base71 gnd rppd w=0.5u l=3.8u
xr_ref2_base72 ref2_base71 ref2_base72 gnd rppd w=0.5u l=3.8u
xr_ref2_base73 ref2_base72 ref2_base73 gnd rppd w=0.5u l=3.8u
xr_ref2_base74 ref2_base73 ref2_base74 gnd rppd w=0.5u l=3.8u
xr_ref2_base75 ref2_base74 ref2_base75 gnd rppd w=0.5u l=3.8u
xr_ref2_base76 ref2_base75 ref2_base76 gnd rppd w=0.5u l=3.8u
xr_ref2_base77 ref2_base76 ref2_base77 gnd rppd w=0.5u l=3.8u
xr_ref2_base78 ref2_base77 ref2_base78 gnd rppd w=0.5u l=3.8u
xr_ref2_base79 ref2_base78 ref2_base79 gnd rppd w=0.5u l=3.8u
xr_ref2_base80 ref2_base79 ref2_base80 gnd rppd w=0.5u l=3.8u
xr_ref2_base81 ref2_base80 ref2_base81 gnd rppd w=0.5u l=3.8u
xr_ref2_base82 ref2_base81 ref2_base82 gnd rppd w=0.5u l=3.8u
xr_ref2_base83 ref2_base82 ref2_base83 gnd rppd w=0.5u l=3.8u
xr_ref2_base84 ref2_base83 ref2_base84 gnd rppd w=0.5u l=3.8u
xr_ref2_base85 ref2_base84 ref2_base85 gnd rppd w=0.5u l=3.8u
xr_ref2_base86 ref2_base85 ref2_base86 gnd rppd w=0.5u l=3.8u
xr_ref2_base87 ref2_base86 ref2_base87 gnd rppd w=0.5u l=3.8u
xr_ref2_base88 ref2_base87 ref2_base88 gnd rppd w=0.5u l=3.8u
xr_ref2_base89 ref2_base88 ref2_base89 gnd rppd w=0.5u l=3.8u
xr_ref2_base90 ref2_base89 ref2_base90 gnd rppd w=0.5u l=3.8u
xr_ref2_base91 ref2_base90 ref2_base91 gnd rppd w=0.5u l=3.8u
xr_ref2_base92 ref2_base91 ref2_base92 gnd rppd w=0.5u l=3.8u
xr_ref2_base93 ref2_base92 ref2_base93 gnd rppd w=0.5u l=3.8u
xr_ref2_base94 ref2_base93 ref2_base94 gnd rppd w=0.5u l=3.8u
xr_ref2_base95 ref2_base94 ref2_base95 gnd rppd w=0.5u l=3.8u
xr_ref2_base96 ref2_base95 ref2_base96 gnd rppd w=0.5u l=3.8u
xr_ref2_base97 ref2_base96 ref2_base97 gnd rppd w=0.5u l=3.8u
xr_ref2_base98 ref2_base97 ref2_base98 gnd rppd w=0.5u l=3.8u
xr_ref2_base99 ref2_base98 ref2_base99 gnd rppd w=0.5u l=3.8u
xr_ref2_base100 ref2_base99 ref2_base gnd rppd w=0.5u l=3.8u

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
