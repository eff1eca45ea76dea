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
* kick pulls pgate down and feeds base while the core is off. sense turns kick off once the core mirror
* conducts, and detect then latches hold at vbias, so no start-up device carries current in operation
xm_kick pgate kick base gnd sg13_hv_nmos w=2u l=1u
xm_pull pull hold vbias vbias sg13_hv_pmos w=1u l=20u
xm_pull_casc kick ngate pull vbias sg13_hv_pmos w=1u l=1u
xm_sense kick ngate base gnd sg13_hv_nmos w=4u l=1u
xm_detect hold pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_hold_casc hold pgate hold_low gnd sg13_hv_nmos w=1u l=1u
xm_hold hold_low kick base gnd sg13_hv_nmos w=1u l=10u
* the capacitor sets the latch at power-up. without it hold rises with vbias through the pull and detect
* capacitances and the core stays off, because the latch has a second dc state with the core off
xc_hold hold gnd cap_cmim w=20u l=20u

* stage 1 reference
* a stage copies its reference unit as in Chapter IV of "Using Complementary Silicon-Germanium Transistors
* for Design of High-Performance RF Front-Ends". each mirror unit gives 10 uA at 27 C, 12 units for the
* 120 uA stage 1 unit and 15 for the 150 uA stage 2 unit
xm_out1_1 out1_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc1 bias1 pcasc out1_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_out1_2 out1_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc2 bias1 pcasc out1_mid2 vbias sg13_hv_pmos w=8u l=1u
xm_out1_3 out1_mid3 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc3 bias1 pcasc out1_mid3 vbias sg13_hv_pmos w=8u l=1u
xm_out1_4 out1_mid4 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc4 bias1 pcasc out1_mid4 vbias sg13_hv_pmos w=8u l=1u
xm_out1_5 out1_mid5 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc5 bias1 pcasc out1_mid5 vbias sg13_hv_pmos w=8u l=1u
xm_out1_6 out1_mid6 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc6 bias1 pcasc out1_mid6 vbias sg13_hv_pmos w=8u l=1u
xm_out1_7 out1_mid7 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc7 bias1 pcasc out1_mid7 vbias sg13_hv_pmos w=8u l=1u
xm_out1_8 out1_mid8 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc8 bias1 pcasc out1_mid8 vbias sg13_hv_pmos w=8u l=1u
xm_out1_9 out1_mid9 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc9 bias1 pcasc out1_mid9 vbias sg13_hv_pmos w=8u l=1u
xm_out1_10 out1_mid10 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc10 bias1 pcasc out1_mid10 vbias sg13_hv_pmos w=8u l=1u
xm_out1_11 out1_mid11 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc11 bias1 pcasc out1_mid11 vbias sg13_hv_pmos w=8u l=1u
xm_out1_12 out1_mid12 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out1_casc12 bias1 pcasc out1_mid12 vbias sg13_hv_pmos w=8u l=1u
xq_ref1 bias1 ref1_base ref1_emit0 gnd npn13G2 Nx=1
* ballast of one stage 1 unit
xr_ref1_emit1 ref1_emit0 ref1_emit1 gnd rppd w=4u l=2.76u
xr_ref1_emit2 ref1_emit1 ref1_emit2 gnd rppd w=4u l=2.76u
xr_ref1_emit3 ref1_emit2 ref1_emit3 gnd rppd w=4u l=2.76u
xr_ref1_emit4 ref1_emit3 gnd gnd rppd w=4u l=2.76u
* 20 times rb1 (5 kohm) carry one base current, as rb1 carries 20, so the reference vbe matches a stage unit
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
xr_ref1_base20 ref1_base19 ref1_base gnd rppd w=0.5u l=9.6u

* stage 2 reference
xm_out2_1 out2_mid1 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc1 bias2 pcasc out2_mid1 vbias sg13_hv_pmos w=8u l=1u
xm_out2_2 out2_mid2 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc2 bias2 pcasc out2_mid2 vbias sg13_hv_pmos w=8u l=1u
xm_out2_3 out2_mid3 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc3 bias2 pcasc out2_mid3 vbias sg13_hv_pmos w=8u l=1u
xm_out2_4 out2_mid4 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc4 bias2 pcasc out2_mid4 vbias sg13_hv_pmos w=8u l=1u
xm_out2_5 out2_mid5 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc5 bias2 pcasc out2_mid5 vbias sg13_hv_pmos w=8u l=1u
xm_out2_6 out2_mid6 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc6 bias2 pcasc out2_mid6 vbias sg13_hv_pmos w=8u l=1u
xm_out2_7 out2_mid7 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc7 bias2 pcasc out2_mid7 vbias sg13_hv_pmos w=8u l=1u
xm_out2_8 out2_mid8 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc8 bias2 pcasc out2_mid8 vbias sg13_hv_pmos w=8u l=1u
xm_out2_9 out2_mid9 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc9 bias2 pcasc out2_mid9 vbias sg13_hv_pmos w=8u l=1u
xm_out2_10 out2_mid10 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc10 bias2 pcasc out2_mid10 vbias sg13_hv_pmos w=8u l=1u
xm_out2_11 out2_mid11 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc11 bias2 pcasc out2_mid11 vbias sg13_hv_pmos w=8u l=1u
xm_out2_12 out2_mid12 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc12 bias2 pcasc out2_mid12 vbias sg13_hv_pmos w=8u l=1u
xm_out2_13 out2_mid13 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc13 bias2 pcasc out2_mid13 vbias sg13_hv_pmos w=8u l=1u
xm_out2_14 out2_mid14 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc14 bias2 pcasc out2_mid14 vbias sg13_hv_pmos w=8u l=1u
xm_out2_15 out2_mid15 pgate vbias vbias sg13_hv_pmos w=8u l=4u
xm_out2_casc15 bias2 pcasc out2_mid15 vbias sg13_hv_pmos w=8u l=1u
xq_ref2 bias2 ref2_base ref2_emit0 gnd npn13G2 Nx=1
* ballast of one stage 2 unit
xr_ref2_emit1 ref2_emit0 ref2_emit1 gnd rppd w=4u l=2.14u
xr_ref2_emit2 ref2_emit1 ref2_emit2 gnd rppd w=4u l=2.14u
xr_ref2_emit3 ref2_emit2 ref2_emit3 gnd rppd w=4u l=2.14u
xr_ref2_emit4 ref2_emit3 gnd gnd rppd w=4u l=2.14u
* 20 times rb2 (2 kohm)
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
xr_ref2_base20 ref2_base19 ref2_base gnd rppd w=0.5u l=3.8u

* decoupling, 3 pF each
xc_bias1 bias1 gnd cap_cmim w=45u l=45u
xc_bias2 bias2 gnd cap_cmim w=45u l=45u

.ends bias
