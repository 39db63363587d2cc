# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows its fix
and the latest result. Figures are from the schematic, from the signoff run that CI made on a clean
clone (`.ci/run` on commit d377238, 2026-12-23), unless the line says otherwise.

| finding | shown by | latest result |
|---|---|---|
| R1 loop sign | count_m135, count_p40, count_p135 | M = 6, 81, 122 at tt, every corner; M moves the right way with Vin |
| R2 OTA operating point and gain | ota_ac, cmfb_ac, offset (servo residue, "Transient op" check); tests/test_loop.py, tests/test_ota_post.py | servo residue 0.003 mV at tt; gain 77.4 dB at tt, 73.2 dB at ff_hot; tests pass |
| R3 CMFB loop break | cmfb_ac, injecting between CMO and CMI | phase margin 68.0 deg at tt, 65.0 deg at ff_hot |
| R4 input pair Vsd | ota_ac vsd_pair_mv at every corner; the sf 85 C vcm 0 crossing | 396 mV at tt, 291 mV at ff_hot; the sf crossing has not been run |
| R5 dead zone and dense INL points | model bench inl_ppm; a model test with a leak of known eps | not yet run (the model is not built); Cint is 16 pF and the OTA gain is 73.2 dB or more at every corner |
| R6 switch resistance and full scale | dac_ron at every corner; fs_mv from the offset bench's front end | Ron 0.68 kOhm at ss_cold; full scale 150.14 to 150.44 mV at tt over 30 samples |
| R7 power-up overload | count benches (v0_steps); tests/test_ctrl_arming.py; the power-up run with +135 mV from t = 0 | v0_steps within +/-2.08 in all nine count runs; arming test passes; the power-up run has not been run |
| R8 offset margin | offset, 30 fixed-seed samples at tt | abs(mean) + 3 sigma = 3.76 mV (mean 0.36 mV, sigma 1.13 mV) |
| S1 full scale against offset | the model's INL sweep at +9 and -9 mV of offset | open, listed in signoff/pending |
| S2 arming while clipped | tests/test_ctrl_arming.py (bit toggling in the blank, then stuck for 300 clocks) | first result 16 clocks after the bit starts to move again; passes |
| S3 dense points after offset | model bench | not yet run (the model is not built); the rule is in its pending row |
