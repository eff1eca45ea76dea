.subckt lna_stage1 rf_in gate base col emit sup vcc bias rep_c rep_en gnd

* input dc block, part of the series match with lg
xcin rf_in gate cap_cmim w=19u l=19u

* base feed
* 5 kohm keeps its noise current small against the 50 ohm source seen through the match
xrb base_q bias gnd rppd w=0.5u l=9.6u

* base stopper
* about 5 ohm of loss ahead of the bases holds K above 1.8 at ff_hot near 3.6 GHz, where the
* collector load is inductive and the miller feedback cancels the input's real part; it costs 0.3 dB of noise figure
xrstop base base_q gnd rppd w=40u l=0.5u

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
