.subckt lna_stage1 rf_in gate base col emit sup vcc bias rep_c rep_en gnd

* input dc block, part of the series match with lg
* 0.93 pF leaves lg most of the series reactance, so the esd pair and pad at the pin turn the match into
* an l-section
xcin rf_in gate cap_cmim w=23u l=27u

* input shunt arm, with the esd pair and the pad the shunt side of the input l-section
xcpin rf_in gnd cap_cmim w=3.74u l=3.74u

* base feed
* 5 kohm keeps its noise current small against the 50 ohm source seen through the match
xrb base_q bias gnd rppd w=0.5u l=9.6u

* base stopper
* about 5 ohm of loss ahead of the bases holds K above 1.8 at ff_hot near 3.6 GHz, where the
* collector load is inductive and the miller feedback cancels the input's real part; it costs 0.3 dB of noise figure
xrstop base base_q gnd rppd w=40u l=0.5u

* base-emitter shunt
* 40 fF beside the base charge halves the input reactance's spread over the corners, so s11 holds
* with the esd pair and pad; it costs about 0.1 dB of noise figure at tt
xcex base emit cap_cmim w=5.16u l=5.16u

* amplifier, 20 units of 120 uA
xq1 col base_q emit_dc gnd npn13G2 Nx=1
xq2 col base_q emit_dc gnd npn13G2 Nx=1
xq3 col base_q emit_dc gnd npn13G2 Nx=1
xq4 col base_q emit_dc gnd npn13G2 Nx=1
xq5 col base_q emit_dc gnd npn13G2 Nx=1
xq6 col base_q emit_dc gnd npn13G2 Nx=1
xq7 col base_q emit_dc gnd npn13G2 Nx=1
xq8 col base_q emit_dc gnd npn13G2 Nx=1
xq9 col base_q emit_dc gnd npn13G2 Nx=1
xq10 col base_q emit_dc gnd npn13G2 Nx=1
xq11 col base_q emit_dc gnd npn13G2 Nx=1
xq12 col base_q emit_dc gnd npn13G2 Nx=1
xq13 col base_q emit_dc gnd npn13G2 Nx=1
xq14 col base_q emit_dc gnd npn13G2 Nx=1
xq15 col base_q emit_dc gnd npn13G2 Nx=1
xq16 col base_q emit_dc gnd npn13G2 Nx=1
xq17 col base_q emit_dc gnd npn13G2 Nx=1
xq18 col base_q emit_dc gnd npn13G2 Nx=1
xq19 col base_q emit_dc gnd npn13G2 Nx=1
xq20 col base_q emit_dc gnd npn13G2 Nx=1

* emitter ballast, one string per unit, returning through le
xre1 emit_dc emit gnd lna_stage1_ballast
xre2 emit_dc emit gnd lna_stage1_ballast
xre3 emit_dc emit gnd lna_stage1_ballast
xre4 emit_dc emit gnd lna_stage1_ballast
xre5 emit_dc emit gnd lna_stage1_ballast
xre6 emit_dc emit gnd lna_stage1_ballast
xre7 emit_dc emit gnd lna_stage1_ballast
xre8 emit_dc emit gnd lna_stage1_ballast
xre9 emit_dc emit gnd lna_stage1_ballast
xre10 emit_dc emit gnd lna_stage1_ballast
xre11 emit_dc emit gnd lna_stage1_ballast
xre12 emit_dc emit gnd lna_stage1_ballast
xre13 emit_dc emit gnd lna_stage1_ballast
xre14 emit_dc emit gnd lna_stage1_ballast
xre15 emit_dc emit gnd lna_stage1_ballast
xre16 emit_dc emit gnd lna_stage1_ballast
xre17 emit_dc emit gnd lna_stage1_ballast
xre18 emit_dc emit gnd lna_stage1_ballast
xre19 emit_dc emit gnd lna_stage1_ballast
xre20 emit_dc emit gnd lna_stage1_ballast

* ballast bypass
* 20 pF puts the ballast's corner near 0.2 GHz, so le alone degenerates the stage in band
xce1 emit_dc emit cap_cmim w=58u l=58u
xce2 emit_dc emit cap_cmim w=58u l=58u
xce3 emit_dc emit cap_cmim w=58u l=58u
xce4 emit_dc emit cap_cmim w=58u l=58u

* tank damping
* rsil rises 3100 ppm/K and follows the resistor corner, so the interstage tank is loaded less when hot
* and at wcs, where the stage has the least gain, and more when cold and at bcs
xrp col damp gnd rsil w=1u l=11.9u
* dc block, so the whole collector current flows in the inductor
xcp damp gnd cap_cmim w=58u l=58u

* tank capacitor
* with lc1 at 0.3 nH instead of 0.5 nH it holds the interstage resonance, and the smaller inductive load
* below the band leaves the miller capacitance too little to turn the input's real part negative near 4 GHz
xct col gnd cap_cmim w=13.4u l=13.4u

* supply node, own decoupling
* 5 ohm isolates the node from stage 2's through vcc
xcs1 sup gnd cap_cmim w=58u l=58u
xcs2 sup gnd cap_cmim w=58u l=58u
xcs3 sup gnd cap_cmim w=58u l=58u
xcs4 sup gnd cap_cmim w=58u l=58u
xrd1 vcc sup gnd rppd w=20u l=0.5u
xrd2 vcc sup gnd rppd w=20u l=0.5u

* replica, two units at half a stage unit's current
* a unit at half current sits vt ln 2 lower in vbe, so each emitter gets two ballasts and rx = 2 vt ln 2 / 120 uA
* (299 ohm), an rppd that tracks the ptat resistor; its length nulls the error at tt
xqra rep_c rep_base rep_emita gnd npn13G2 Nx=1
xqrb rep_c rep_base rep_emitb gnd npn13G2 Nx=1
* 20 times rb carry the base current of one whole unit, as rb carries 20
xrbr bias rep_base gnd lna_stage1_feed
xrera1 rep_emita rep_mida gnd lna_stage1_ballast
xrera2 rep_mida rep_enda gnd lna_stage1_ballast
xrxa rep_enda rep_emit gnd rppd w=4u l=4.8u
xrerb1 rep_emitb rep_midb gnd lna_stage1_ballast
xrerb2 rep_midb rep_endb gnd lna_stage1_ballast
xrxb rep_endb rep_emit gnd rppd w=4u l=4.8u
* 20 times the dc resistance of le (1.17 ohm at 0.187 nH), which carries the whole stage current
xrle rep_emit rep_sw gnd rppd w=10u l=0.64u

* replica switch
* 100 um keeps its on resistance near 1% of the replica ballast at vdig 1.08 V
xsw rep_sw rep_en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=10

.ends

.subckt lna_stage1_ballast top bottom sub
* four 4 um wide rppd segments, about 786 ohm, so 94 mV at 120 uA
xr1 top n1 sub rppd w=4u l=2.76u
xr2 n1 n2 sub rppd w=4u l=2.76u
xr3 n2 n3 sub rppd w=4u l=2.76u
xr4 n3 bottom sub rppd w=4u l=2.76u
.ends

.subckt lna_stage1_feed top bottom sub
* 20 segments of the base feed in series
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
