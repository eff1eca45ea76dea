.subckt lna_stage2 in col emit out rf_out sup vcc bias rep_c rep_en gnd

* interstage match, series and shunt arms
xcc in base_rf cap_cmim w=27.4u l=27.4u
xci base_rf gnd cap_cmim w=8.6u l=8.6u

* base stopper
* in series with the base it outweighs the negative input resistance that the bypassed emitter
* and the collector-base capacitance give below the band
xrs base_rf base gnd rppd w=13.5u l=0.5u

* base feed
xrb base bias gnd rppd w=0.5u l=3.8u

* amplifier, 20 units of 150 uA
xq1 col base emit_dc gnd npn13G2 Nx=1
xq2 col base emit_dc gnd npn13G2 Nx=1
xq3 col base emit_dc gnd npn13G2 Nx=1
xq4 col base emit_dc gnd npn13G2 Nx=1
xq5 col base emit_dc gnd npn13G2 Nx=1
xq6 col base emit_dc gnd npn13G2 Nx=1
xq7 col base emit_dc gnd npn13G2 Nx=1
xq8 col base emit_dc gnd npn13G2 Nx=1
xq9 col base emit_dc gnd npn13G2 Nx=1
xq10 col base emit_dc gnd npn13G2 Nx=1
xq11 col base emit_dc gnd npn13G2 Nx=1
xq12 col base emit_dc gnd npn13G2 Nx=1
xq13 col base emit_dc gnd npn13G2 Nx=1
xq14 col base emit_dc gnd npn13G2 Nx=1
xq15 col base emit_dc gnd npn13G2 Nx=1
xq16 col base emit_dc gnd npn13G2 Nx=1
xq17 col base emit_dc gnd npn13G2 Nx=1
xq18 col base emit_dc gnd npn13G2 Nx=1
xq19 col base emit_dc gnd npn13G2 Nx=1
xq20 col base emit_dc gnd npn13G2 Nx=1

* emitter ballast, one string per unit, returning through emit
xre1 emit_dc emit gnd lna_stage2_ballast
xre2 emit_dc emit gnd lna_stage2_ballast
xre3 emit_dc emit gnd lna_stage2_ballast
xre4 emit_dc emit gnd lna_stage2_ballast
xre5 emit_dc emit gnd lna_stage2_ballast
xre6 emit_dc emit gnd lna_stage2_ballast
xre7 emit_dc emit gnd lna_stage2_ballast
xre8 emit_dc emit gnd lna_stage2_ballast
xre9 emit_dc emit gnd lna_stage2_ballast
xre10 emit_dc emit gnd lna_stage2_ballast
xre11 emit_dc emit gnd lna_stage2_ballast
xre12 emit_dc emit gnd lna_stage2_ballast
xre13 emit_dc emit gnd lna_stage2_ballast
xre14 emit_dc emit gnd lna_stage2_ballast
xre15 emit_dc emit gnd lna_stage2_ballast
xre16 emit_dc emit gnd lna_stage2_ballast
xre17 emit_dc emit gnd lna_stage2_ballast
xre18 emit_dc emit gnd lna_stage2_ballast
xre19 emit_dc emit gnd lna_stage2_ballast
xre20 emit_dc emit gnd lna_stage2_ballast

* emitter bypass
xce1 emit_dc emit cap_cmim w=58u l=58u
xce2 emit_dc emit cap_cmim w=58u l=58u
xce3 emit_dc emit cap_cmim w=58u l=58u
xce4 emit_dc emit cap_cmim w=58u l=58u

* output tank damping
* rsil for the same temperature and corner tracking as in stage 1
xrp col damp gnd rsil w=1u l=30.3u
* dc block, so the whole collector current flows in the inductor
xcp damp gnd cap_cmim w=58u l=58u

* output match, series arm
xco col out cap_cmim w=14.5u l=14.5u

* output match, shunt arm after lo
xcsh rf_out gnd cap_cmim w=6.7u l=6.7u

* supply node, own decoupling
* 3.3 ohm damps the node against the grid inductance and leaves 0.28 V of vce at ff_hot
xcs1 sup gnd cap_cmim w=58u l=58u
xcs2 sup gnd cap_cmim w=58u l=58u
xcs3 sup gnd cap_cmim w=58u l=58u
xcs4 sup gnd cap_cmim w=58u l=58u
xrd1 vcc sup gnd rppd w=20u l=0.5u
xrd2 vcc sup gnd rppd w=20u l=0.5u
xrd3 vcc sup gnd rppd w=20u l=0.5u

* replica, two units at half a stage unit's current
* each emitter gets two ballasts and rx = 2 vt ln 2 / 150 uA (239 ohm)
xqra rep_c rep_base rep_emita gnd npn13G2 Nx=1
xqrb rep_c rep_base rep_emitb gnd npn13G2 Nx=1
xrbr bias rep_base gnd lna_stage2_feed
xrera1 rep_emita rep_mida gnd lna_stage2_ballast
xrera2 rep_mida rep_enda gnd lna_stage2_ballast
xrxa rep_enda rep_sw gnd rppd w=4u l=3.86u
xrerb1 rep_emitb rep_midb gnd lna_stage2_ballast
xrerb2 rep_midb rep_endb gnd lna_stage2_ballast
xrxb rep_endb rep_sw gnd rppd w=4u l=3.86u

* replica switch
xsw rep_sw rep_en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=10

.ends

.subckt lna_stage2_ballast top bottom sub
* four 4 um wide rppd segments, about 626 ohm, so 94 mV at 150 uA
xr1 top n1 sub rppd w=4u l=2.14u
xr2 n1 n2 sub rppd w=4u l=2.14u
xr3 n2 n3 sub rppd w=4u l=2.14u
xr4 n3 bottom sub rppd w=4u l=2.14u
.ends

.subckt lna_stage2_feed top bottom sub
* 20 segments of the base feed in series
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
