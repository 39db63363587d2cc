# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows its fix
and the latest result. Figures are from the signoff run that `.ci/run` made on a clean clone of commit
764e495 (2026-12-23), with the OTA extracted from its layout and the other cells as schematics, unless
the line says otherwise.

| finding | shown by | latest result |
|---|---|---|
| R1 loop sign | count_m135, count_p40, count_p135 | M = 6, 81, 122 at tt, ss_cold and ff_hot; M moves the right way with Vin |
| R2 OTA operating point and gain | ota_ac, cmfb_ac, offset (servo residue, "Transient op" check); tests/test_loop.py, tests/test_ota_post.py | gain 81.7 dB at tt, 77.8 dB at ff_hot; tests pass |
| R3 CMFB loop break | cmfb_ac, injecting between CMO and CMI; CMO and CMI labelled apart in the layout | phase margin 68.8 deg at tt, 65.3 deg at ff_hot; LVS matches with both pins |
| R4 input pair Vsd | ota_ac vsd_pair_mv at every corner; the sf 85 C vcm 0 crossing (`doc/crossings.md`) | 323 mV at tt, 244 mV at ff_hot; 198.5 mV at sf, 85 C, 1.08 V, vcm 0, against the 200 mV budget, listed in signoff/pending |
| R5 dead zone and dense INL points | model bench inl_ppm and deadzone_*_uv; tests/test_model.py (a leak of known eps gives a dead zone of width eps) | INL 8.8 / 10.1 / 16.6 ppm at ss_cold / tt / ff_hot; dead zone at 0 is 1.5 / 2.6 / 5.0 uV wide; tests pass |
| R6 switch resistance and full scale | dac_ron at every corner; full_scale at every corner | Ron 0.68 kOhm at ss_cold; full scale 150.18 to 150.28 mV |
| R7 power-up overload | count benches (v0_steps); tests/test_ctrl_arming.py; count_powerup (row powerup_count) | v0_steps within +/-2.09 in all nine count runs; first window at +135 mV from power-up +0.40 counts at every corner, 110.5 to 133 us after the ramp's start |
| R8 offset margin | offset, 30 fixed-seed samples at tt; offset_extremes at ss_cold and ff_hot | abs(mean) + 3 sigma = 4.92 mV at tt, 4.84 mV at ss_cold, 4.93 mV at ff_hot |
| R9 OTA 1/f noise | the model bench's noise_ppm (.noise estimate), with each device group's share in its log | 118 / 139 / 156 ppm at ss_cold / tt / ff_hot against the 10 ppm stretch row, unmet until the chopped integrator; the input pair gives 58 to 65% of it |
| R10 OTA devices out of triode | ota_ac margin_mv (row ota_margin) at every corner; the crossings | least Vds - Vdsat 86.3 mV at tt, 101.0 mV at ss_cold, 66.9 mV at ff_hot (fold sinks); 51.3 mV at the ff, 85 C, 1.08 V, wcs crossing |
| R11 bias spread | bias_start ibias_ua and settle_from_start_us at every corner and crossing | 3.10 / 5.00 / 7.53 uA at ss_cold / tt / ff_hot (extracted OTA as the load); settled 9.6 to 9.7 us after the ramp's start; the output copy is cascoded |
| R12 full scale against offset | the model's INL at +9 and -9 mV of offset (inl_vos_p9_ppm, inl_vos_m9_ppm) | about 54,000 ppm at every corner, since the loop overloads past FS - abs(Vos); listed in signoff/pending (full_scale_headroom) |
| R13 no row on full scale | full_scale at every corner; the crossings | 150.18 to 150.28 mV at the three corners, 150.14 to 150.25 mV at the crossings |
| S1 full scale against offset | the model's INL sweep at +9 and -9 mV of offset | as R12; open, listed in signoff/pending |
| S2 arming while clipped | tests/test_ctrl_arming.py (bit toggling in the blank, then stuck for 300 clocks) | passes |
| S3 dense points after offset | model bench | the dense points centre on the effective x of 0, +/-1/2 and +/-1/3 after offset, edge error and fitted full scale; INL as in R5 |
