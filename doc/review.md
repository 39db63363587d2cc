# Review table

Each finding of the design review (`doc/design_review.rst`) with the test or run that shows its fix
and the latest result. Lines marked f7e7f12 were run on that commit (input pair 16u/0.5u, front-end
rppd units at w=2u) by `signoff sim` at tt, ss_cold and ff_hot, each bench by itself, or by
`make crossings`; the others are from the run of `.ci/run` on a clean clone of commit 40ef7ea
(2026-12-23), read from its bench folders as each bench finished, or give their commit. The OTA is
extracted from its layout and the other cells are schematics.

| finding | shown by | latest result |
|---|---|---|
| R1 loop sign | count_m135, count_p40, count_p135 | M = 6, 81, 122 at tt and ff_hot, 6, 82, 122 at ss_cold (f7e7f12); M moves the right way with Vin |
| R2 OTA operating point and gain | ota_ac, cmfb_ac, offset (servo residue, "Transient op" check); tests/test_loop.py, tests/test_ota_post.py | gain 81.7 dB at tt, 77.7 dB at ff_hot (f7e7f12); tests pass |
| R3 CMFB loop break | cmfb_ac, injecting between CMO and CMI; CMO and CMI labelled apart in the layout | phase margin 79.1 deg at tt, 75.7 deg at ff_hot (f7e7f12); LVS matches with both pins (signoff/ota.toml SIGNOFF PASS on f7e7f12) |
| R4 input pair Vsd | ota_ac vsd_pair_mv at every corner; the sf 85 C vcm 0 crossing (`doc/crossings.md`) | with the 16u/0.5u pair 331.6 mV at tt, 250.5 mV at ff_hot; 206.0 mV at sf, 85 C, 1.08 V, vcm 0, against the 200 mV budget (f7e7f12, all eight crossings run, every row met) |
| R5 dead zone and dense INL points | model bench inl_ppm and deadzone_widest_ppm (each zone's width in its log); tests/test_model.py | chopped INL 12.2 / 15.3 / 21.2 ppm at ss_cold / tt / ff_hot; widest dead zone 14.4 / 17.4 / 33.3 ppm (f7e7f12); tests pass |
| R6 switch resistance and full scale | dac_ron at every corner; full_scale at every corner | Ron 0.68 kOhm at ss_cold; full scale 150.18 to 150.28 mV, every leaf extracted (CI run of d608ce5); the drawn front end alone 150.38 mV at every corner (signoff/frontend.toml, same run) |
| R7 power-up overload | count benches (v0_steps); tests/test_ctrl_arming.py; count_powerup (row powerup_count) | v0_steps within +/-2.03 in all nine count runs, every leaf extracted (CI run of d608ce5); first window at +135 mV from power-up +0.40 counts at tt and ff_hot (make powerup on f91c859, other leaves schematics; its ss_cold run stopped at trtol 3, not rerun) |
| R8 offset margin | offset, 30 fixed-seed samples at tt; offset_extremes at ss_cold and ff_hot | abs(mean) + 3 sigma = 6.79 mV at tt, 6.62 mV at ss_cold, 6.93 mV at ff_hot (plain mode, 16u/0.5u pair, tree of f7e7f12) |
| R9 OTA 1/f noise | the model bench's noise_ppm (.noise estimate), chopped, with the plain mode's beside it | chopped 5.1 / 5.9 / 5.4 ppm at ss_cold / tt / ff_hot, taken at 18.5 mV, meeting the 10 ppm stretch row; plain 200 / 233 / 259 ppm (f7e7f12) |
| R10 OTA devices out of triode | ota_ac margin_mv (row ota_margin) at every corner; ota_ac at the eight crossings | least Vds - Vdsat 86.7 mV at tt, 80.7 mV at ss_cold, 68.5 mV at ff_hot; 52.6 mV or more at the crossings (f7e7f12) |
| R11 bias spread | bias_start ibias_ua and settle_from_start_us at every corner and crossing | 3.10 / 5.00 / 7.53 uA at ss_cold / tt / ff_hot (extracted OTA as the load); settled 9.6 to 9.7 us after the ramp's start (f7e7f12); the output copy is cascoded |
| R12 full scale against offset | the model's chopped INL with +9 and -9 mV of offset (row inl_offset) | 14.0 / 14.1 / 20.2 ppm at ss_cold / tt / ff_hot; the plain mode's 56,729 to 57,521 ppm printed beside it (f7e7f12); full_scale_headroom has left signoff/pending |
| R13 no row on full scale | full_scale at every corner; the crossings | 150.18 to 150.28 mV at the three corners (CI run of d608ce5) and 150.14 to 150.25 mV at the eight crossings (make crossings on d608ce5), every leaf extracted |
| S1 full scale against offset | as R12 | as R12; closed by the chopped mode |
| S2 arming while clipped | tests/test_ctrl_arming.py (bit toggling in the blank, then stuck for 300 clocks) | passes |
| S3 dense points after offset | model bench | the dense points centre on the effective x of 0, +/-1/2 and +/-1/3 after offset, edge error and fitted full scale; INL as in R5 |
| R14 model agreement cannot fail | row model_track (model_agree track_rms_steps) at tt; tests/test_model.py applies a packet weight of 0.9 and a full-scale error of +/-2% to copies | 0.011 steps against 0.1, model_m135/p40/p135 0 / 0 / 0 counts (f7e7f12); the copies give 0.28 and 1.09 / 1.14 steps on the recorded runs (commit 3025850) |
| R15 leakage in the loop | the model's log (leak, its value and bench) and the chopped INL at ff_hot | leak printed with its bench at every corner; chopped INL 21.2 ppm at ff_hot (f7e7f12) |
| R16 make on a fresh clone | .ci/run runs `make` beside `make test` on its clean clone with an empty HOME | make printed count=81 in 986 s, on one core beside the test, in the run of .ci/run on a clean clone of e816038 with an empty HOME |
| R17 records that cannot be reproduced | datasheet (run named by commit and configuration, pending read from the commit); doc/crossings.md; comparator_tran at 0.55 and 0.60 V; doc/ota_layout.md; bias_start line_pct_per_v | the datasheet regenerated from the CI run of e816038, named by that commit, with its pending rows; crossings on f7e7f12 at all eight, with no uncommitted change; comparator 2.14 ns worst (ss_cold_typical crossing); the floating nets are the Miller resistors' poly bodies; line sensitivity 23.7 to 48.5 %/V |
| C1 power-up hang near full scale | logic_tb (chop through the blank and arming, planted ctrl_chop_armed caught); row powerup_edge at +149 mV on four samples, of which count_powerup_edge's samples 2, 3 and 4 at tt carry +2.07, +2.61 and +2.86 mV of offset | logic_tb 0 failures; powerup_edge met in all four samples, +0.43 counts each (OTA offsets 0.71 to 2.86 mV), in make powerup on f91c859 with the OTA drawn and the other leaves schematics; not repeated with every leaf extracted, so C1 stays listed in signoff/pending |
| C2 chopper placement | rows chop_offset and chop_dynamic | chop_offset -79.3 to +74.6 uV against +/-100 uV with the front end's rppd units at w=2u (30 samples at tt, tree of f7e7f12); chop_dynamic 23.7 uV against 15 uV after three recorded attempts with only the OTA drawn; 13.4 uV (samples 9.0, 5.5 and 8.6 uV), met, with every leaf extracted (CI run of d608ce5) |
| C3 dead zones locked to the chop | model bench, dense points at every p/q with q <= 8 | widest dead zone 14.4 / 17.4 / 33.3 ppm, 40.8 ppm at ff_hot with 9 mV of offset; chopped INL within 21.2 ppm (f7e7f12) |
| C4 switch currents and headroom | row ota_margin at every corner; ota_ac at the crossings | as R10; no chopper carries DC current |
| C5 ovr_o inside the range | logic_tb at 4095 and 4096 equal bits (planted ctrl_still_1024 caught) | 0 failures over 3376 windows |
| R18 bit-linked chop charge | chop_dynamic's two alignments (the bit before each chop edge fixed at 0 and at 1: the bit-linked part e and the static part), 10 samples at tt and 3 at ss_cold and ff_hot and without mismatch; the model's a y[n-1] term at each chop edge with e from the corner's run; rows inl, inl_stretch, inl_offset, model_track; a test that a planted e moves the model's INL | e at the 16-clock chop +0.55 to +0.80 uV at tt (10 samples), +1.76 to +2.09 uV at ss_cold and -0.83 to -0.94 uV at ff_hot (3 each); with the term the model's INL is 17.9 / 22.2 / 23.2 ppm at tt / ss_cold / ff_hot (inl_stretch met at every corner), inl_offset 32.1 ppm at worst, model_track 0.011 steps (.ci/run on a clean clone of 2f429b1, 2 cores, every leaf extracted; the model's packet deck takes 1 ns steps since 52f5e16); the chop half-period went from 4 to 16 clocks for it (doc/attempts/chop_period.md: 44.9 ppm at ff_hot with 4 clocks); tests/test_model.py plants e and checks the INL against a plain loop; the static part misses its 15 uV (19.3 uV at tt over 10 samples, 17.1 uV at ss_cold over 3), listed |
| R19 one-window chopped offset at vcm 0 and ff_hot | rows chop_offset_extremes (30 samples at ss_cold and ff_hot, and at tt with vcm 0), printed beside chop_offset | |mean| + 3 sigma over 30 samples: 88.5 uV at tt with vcm 25 mV (chop_offset, met), 101.1 uV at tt with vcm 0, 118.7 uV at ff_hot, 68.5 uV at ss_cold over all 30 draws since the servo fixture's nodesets (.ci/run on a clean clone of 2f429b1, 2 cores, every leaf extracted; 88.5, 101.1 and 118.7 uV unchanged); stretch rows, printed; polarity switching not built yet |
| R20 OTA headroom with mismatch | row ota_margin_samples (ota_ac margin_mv, every one of 10 samples at ff_hot); ota_margin without mismatch at every corner; ota_ac with the row's 10 samples at the ff_wcs crossing; xncas and xvref at 0.33u/1u | ff_hot: 70.9 to 84.3 mV over 10 samples, 81.9 mV without mismatch (47.5 to 82.5 mV with the 0.2u/0.5u diodes on 152dfc8); tt 83.1 mV, ss_cold 79.0 mV without mismatch; ff_wcs crossing 58.3 to 71.5 mV over 10 samples, 68.7 mV without (32.6 to 62.4 mV in the review); every leaf extracted, `signoff sim` of ota_ac on commit 972096e; signoff/ota.toml SIGNOFF PASS on 972096e |
| R21 records that do not hold | doc/crossings.md, which now lists the cells that each run took from its layout (crossings/render.py reads each cells.spice whole; on d608ce5 crossings/crossings.toml included signoff/khulomb.toml, whose library gave the bias its layout, but the page read only each file's first 50 lines, and the bias stands later, at line 338 of ota_ac's; those run folders were not read again); chop_dynamic without mismatch; ip/ota.spice's output chopper comment (4u/8u gates, about 12 kOhm at ss_cold); the datasheet's words for the bit-linked charge; count_p135's plot, which shows CH and says whether its run was chopped | ip/ota.spice's comment and the datasheet generator's words changed on 972096e and after; chop_dynamic runs without mismatch at every corner with no "Timestep too small" after the references took 100 pF (.ci/run on a clean clone of 1b9c492, 6 cores, every leaf extracted); `make crossings` ran on the committed tree 2f429b1 with every leaf taken from its layout (doc/crossings.md lists the seven cells of every run): count_p135 read +0.40 counts at all eight crossings, ss_bcs included, which had stopped on d608ce5; the one miss is ota_margin_samples at sf_hot, 49.83 mV in one of 10 samples (xcaspn), listed in signoff/pending; the comparator's deck changed after that run (fea03ee); the datasheet and the count_p135 plot are regenerated from the 2-core run of 2f429b1 |
| R22 a real OTA offset in the chopped loop | `make powerup` with every leaf extracted, recorded in doc/powerup.md (powerup/render.py names the cells each run took from its layout); model_track with an offset sample if CI's budget allows | not run: `make powerup` has not run with every leaf extracted (listed as review_c1 in signoff/pending); no CI run holds an OTA offset in the chopped loop |
| P4 CI on 2 cores | two clean-clone runs of .ci/run, on 8 cores and under `taskset -c 0,1`; ci_time in signoff/pending until both are within 30 and 90 minutes | not met after three recorded attempts: .ci/run on a clean clone of faec643 exited 0 after 41 min 48 s on 8 cores and on 2f429b1 106 min 16 s under `taskset -c 0,1` (doc/ci_time.md, doc/attempts/ci_time-3.md); both are under CI's two hours, where the 2-core run of 1b9c492 was not; listed in signoff/pending (ci_time) |
