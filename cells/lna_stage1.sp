.subckt lna_stage1 rf_in gate base col emit sup vcc bias rep_c rep_en gnd

* input dc block, part of the series match with lg
xcin rf_in gate cap_cmim w=20.2u l=20.2u

* base feed
* 5 kohm keeps its noise current small against the 50 ohm source seen through the match
xrb base bias gnd rppd w=0.5u l=9.6u

* amplifier, 20 units of 120 uA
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

* emitter ballast, one string per unit
xre1 emit_dc gnd gnd lna_stage1_ballast
xre2 emit_dc gnd gnd lna_stage1_ballast
xre3 emit_dc gnd gnd lna_stage1_ballast
xre4 emit_dc gnd gnd lna_stage1_ballast
xre5 emit_dc gnd gnd lna_stage1_ballast
xre6 emit_dc gnd gnd lna_stage1_ballast
xre7 emit_dc gnd gnd lna_stage1_ballast
xre8 emit_dc gnd gnd lna_stage1_ballast
xre9 emit_dc gnd gnd lna_stage1_ballast
xre10 emit_dc gnd gnd lna_stage1_ballast
xre11 emit_dc gnd gnd lna_stage1_ballast
xre12 emit_dc gnd gnd lna_stage1_ballast
xre13 emit_dc gnd gnd lna_stage1_ballast
xre14 emit_dc gnd gnd lna_stage1_ballast
xre15 emit_dc gnd gnd lna_stage1_ballast
xre16 emit_dc gnd gnd lna_stage1_ballast
xre17 emit_dc gnd gnd lna_stage1_ballast
xre18 emit_dc gnd gnd lna_stage1_ballast
xre19 emit_dc gnd gnd lna_stage1_ballast
xre20 emit_dc gnd gnd lna_stage1_ballast

* rf return through le
* 20 pF puts the le series resonance near 2.5 GHz, below which the base input stays resistive
xce1 emit_dc emit cap_cmim w=58u l=58u
xce2 emit_dc emit cap_cmim w=58u l=58u
xce3 emit_dc emit cap_cmim w=58u l=58u
xce4 emit_dc emit cap_cmim w=58u l=58u

* tank damping
* loads the interstage tank to a q near 2, so a 6% shift of any capacitor costs little gain and
* the miller feedback through the collector-base capacitance stays too weak to cancel the input resistance
xrp col damp gnd rppd w=4u l=0.74u
* dc block, so the whole collector current flows in the inductor
xcp damp gnd cap_cmim w=58u l=58u

* supply node, own decoupling
xcs1 sup gnd cap_cmim w=58u l=58u
xcs2 sup gnd cap_cmim w=58u l=58u
xcs3 sup gnd cap_cmim w=58u l=58u
xcs4 sup gnd cap_cmim w=58u l=58u
xrd1 vcc sup gnd rppd w=20u l=0.5u
xrd2 vcc sup gnd rppd w=20u l=0.5u

* replica, one unit at 1/20 of the stage
* 157 ohm is 20 times the supply damping resistor and the inductor's dc resistance, so the replica sees its stage's vce
xrcr rep_c rep_col gnd rppd w=2u l=0.94u
xqr rep_col rep_base rep_emit gnd npn13G2 Nx=1
xrbr1 bias rep_b1 gnd rppd w=0.5u l=9.6u
xrbr2 rep_b1 rep_b2 gnd rppd w=0.5u l=9.6u
xrbr3 rep_b2 rep_b3 gnd rppd w=0.5u l=9.6u
xrbr4 rep_b3 rep_b4 gnd rppd w=0.5u l=9.6u
xrbr5 rep_b4 rep_b5 gnd rppd w=0.5u l=9.6u
xrbr6 rep_b5 rep_b6 gnd rppd w=0.5u l=9.6u
xrbr7 rep_b6 rep_b7 gnd rppd w=0.5u l=9.6u
xrbr8 rep_b7 rep_b8 gnd rppd w=0.5u l=9.6u
xrbr9 rep_b8 rep_b9 gnd rppd w=0.5u l=9.6u
xrbr10 rep_b9 rep_b10 gnd rppd w=0.5u l=9.6u
xrbr11 rep_b10 rep_b11 gnd rppd w=0.5u l=9.6u
xrbr12 rep_b11 rep_b12 gnd rppd w=0.5u l=9.6u
xrbr13 rep_b12 rep_b13 gnd rppd w=0.5u l=9.6u
xrbr14 rep_b13 rep_b14 gnd rppd w=0.5u l=9.6u
xrbr15 rep_b14 rep_b15 gnd rppd w=0.5u l=9.6u
xrbr16 rep_b15 rep_b16 gnd rppd w=0.5u l=9.6u
xrbr17 rep_b16 rep_b17 gnd rppd w=0.5u l=9.6u
xrbr18 rep_b17 rep_b18 gnd rppd w=0.5u l=9.6u
xrbr19 rep_b18 rep_b19 gnd rppd w=0.5u l=9.6u
xrbr20 rep_b19 rep_base gnd rppd w=0.5u l=9.6u
xrer rep_emit rep_sw gnd lna_stage1_ballast

* replica switch
* 100 um keeps its on resistance near 1% of the replica ballast at vdig 1.08 V
xsw rep_sw rep_en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=10

.ends

.subckt lna_stage1_ballast top bottom sub
* four 4 um wide rppd segments, about 786 ohm, so 94 mV at 120 uA; the width keeps their mismatch
* below that of the npn13G2 area
xr1 top n1 sub rppd w=4u l=2.76u
xr2 n1 n2 sub rppd w=4u l=2.76u
xr3 n2 n3 sub rppd w=4u l=2.76u
xr4 n3 bottom sub rppd w=4u l=2.76u
.ends
