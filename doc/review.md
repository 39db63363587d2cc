# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows its fix
and the latest result. Figures are from the run of `.ci/run` on a clean clone of commit 40ef7ea
(2026-12-23), read from its bench folders as each bench finished, with the OTA extracted from its
layout and the other cells as schematics, unless the line says otherwise. Lines not yet rerun on that
commit give the commit of their figures.

| finding | shown by | latest result |
|---|---|---|
| R1 loop sign | count_m135, count_p40, count_p135 | M = 6, 81, 122 at tt, ss_cold and ff_hot; M moves the right way with Vin |
| R2 OTA operating point and gain | ota_ac, cmfb_ac, offset (servo residue, "Transient op" check); tests/test_loop.py, tests/test_ota_post.py | gain 81.7 dB at tt, 77.8 dB at ff_hot; tests pass |
| R3 CMFB loop break | cmfb_ac, injecting between CMO and CMI; CMO and CMI labelled apart in the layout | phase margin 68.8 deg at tt, 65.3 deg at ff_hot; LVS matches with both pins |
| R4 input pair Vsd | ota_ac vsd_pair_mv at every corner; the sf 85 C vcm 0 crossing (`doc/crossings.md`) | 323 mV at tt, 244 mV at ff_hot; 198.5 mV at sf, 85 C, 1.08 V, vcm 0, against the 200 mV budget, listed in signoff/pending |
| R5 dead zone and dense INL points | model bench inl_ppm and deadzone_widest_ppm (each zone's width in its log); tests/test_model.py | chopped INL 12.6 / 13.3 / 15.7 ppm at ss_cold / tt / ff_hot; widest dead zone 8.9 / 15.3 / 28.9 ppm; tests pass |
| R6 switch resistance and full scale | dac_ron at every corner; full_scale at every corner | Ron 0.68 kOhm at ss_cold; full scale 150.18 to 150.28 mV |
| R7 power-up overload | count benches (v0_steps); tests/test_ctrl_arming.py; count_powerup (row powerup_count) | v0_steps within +/-2.09 in all nine count runs; first window at +135 mV from power-up +0.40 counts at every corner, 110.5 to 133 us after the ramp's start |
| R8 offset margin | offset, 30 fixed-seed samples at tt; offset_extremes at ss_cold and ff_hot | abs(mean) + 3 sigma = 4.47 mV at tt, 4.34 mV at ss_cold, 4.54 mV at ff_hot (plain mode) |
| R9 OTA 1/f noise | the model bench's noise_ppm (.noise estimate), chopped, with the plain mode's beside it | chopped 5.3 / 5.2 / 5.5 ppm at ss_cold / tt / ff_hot, meeting the 10 ppm stretch row; plain 118 / 140 / 156 ppm |
| R10 OTA devices out of triode | ota_ac margin_mv (row ota_margin) at every corner; ota_ac at the eight crossings | least Vds - Vdsat 86.7 mV at tt, 80.8 mV at ss_cold (top sources), 68.6 mV at ff_hot (fold sinks); 52.6 mV or more at the crossings (scratch runs of ota_ac on the final OTA) |
| R11 bias spread | bias_start ibias_ua and settle_from_start_us at every corner and crossing | 3.10 / 5.00 / 7.53 uA at ss_cold / tt / ff_hot (extracted OTA as the load); settled 9.6 to 9.7 us after the ramp's start; the output copy is cascoded |
| R12 full scale against offset | the model's chopped INL with +9 and -9 mV of offset (row inl_offset) | 10.7 / 12.2 / 18.3 ppm at ss_cold / tt / ff_hot; the plain mode's 56,750 to 57,534 ppm printed beside it; full_scale_headroom has left signoff/pending |
| R13 no row on full scale | full_scale at every corner; the crossings | 150.18 to 150.28 mV at the three corners, 150.14 to 150.25 mV at the crossings |
| S1 full scale against offset | as R12 | as R12; closed by the chopped mode |
| S2 arming while clipped | tests/test_ctrl_arming.py (bit toggling in the blank, then stuck for 300 clocks) | passes |
| S3 dense points after offset | model bench | the dense points centre on the effective x of 0, +/-1/2 and +/-1/3 after offset, edge error and fitted full scale; INL as in R5 |
| R14 model agreement cannot fail | row model_track (model_agree track_rms_steps) at tt; tests/test_model.py applies a packet weight of 0.9 and a full-scale error of +/-2% to copies | 0.012 steps against 0.1; the copies give 0.28 and 1.09 / 1.14 steps on the recorded runs (commit 3025850) |
| R15 leakage in the loop | the model's log (leak, its value and bench) and the chopped INL at ff_hot | leak printed with its bench at every corner; chopped INL 15.7 ppm at ff_hot |
| R16 make on a fresh clone | .ci/run runs `make` before `make test` on its clean clone with an empty HOME | make printed count=81 in 736 s |
| R17 records that cannot be reproduced | datasheet (run named by commit and configuration, pending read from the commit); doc/crossings.md; comparator_tran at 0.55 and 0.60 V; doc/ota_layout.md; bias_start line_pct_per_v | generator and its tests done, the datasheet itself not regenerated yet (no finished run); crossings on 40ef7ea at two of eight corners; comparator 2.17 ns worst (ss_cold, 0.55 V); the floating nets are the Miller resistors' poly bodies, 8.66 fF each; line sensitivity 23.7 to 48.5 %/V |
| C1 power-up hang near full scale | logic_tb (chop through the blank and arming, planted ctrl_chop_armed caught); row powerup_edge at +149 mV on four samples | logic_tb 0 failures; powerup_edge still running in this run; on 3025850 two of four samples (+0.69 and +1.29 mV of offset) read +0.43 counts; no sample of +2 mV or more is named yet |
| C2 chopper placement | rows chop_offset and chop_dynamic | chop_offset -163.7 to +144.7 uV against +/-100 uV, set by the front end's resistor mismatch outside the chopper; chop_dynamic up to 42.8 uV against 15 uV; both listed in signoff/pending |
| C3 dead zones locked to the chop | model bench, dense points at every p/q with q <= 8 | widest dead zone 8.9 / 15.3 / 28.9 ppm, 35.3 ppm at ff_hot with 9 mV of offset; chopped INL within 18.3 ppm |
| C4 switch currents and headroom | row ota_margin at every corner; ota_ac at the crossings | as R10; no chopper carries DC current |
| C5 ovr_o inside the range | logic_tb at 4095 and 4096 equal bits (planted ctrl_still_1024 caught) | 0 failures over 3376 windows |
