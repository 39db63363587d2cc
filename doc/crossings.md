# Crossings

The crossings are the corners between the specification's three, which its ranges allow and CI does not run: slow and cold, fast and hot at low supply, and the passives against the transistors. `make -j 2 crossings` runs each block's shortest bench, the front end's full-scale null, ota_ac and count_p135 at each of them, from crossings/crossings.toml, which includes signoff/khulomb.toml and adds these corners. The rows are the project's, judged by `signoff sim` at each crossing, and none of them gates CI. This page is written by crossings/render.py from the run's folders.

Where the specification leaves vdd and vcm open, the harder side is taken. Every crossing runs at 1.08 V, which costs headroom. vcm follows the transistors (50 mV for slow or cold, which costs the OTA tail and the comparator overdrive, and 0 for fast or hot, which costs the input pair's Vsd), and where the transistors are typical it follows the passives. Passives are typical unless named.

| crossing | MOS | vdd (V) | temp (C) | res, cap, hbt | vcm (mV) |
|---|---|---|---|---|---|
| ss_cold_typical | ss | 1.08 | -40 | typical | 50 |
| ff_hot_low | ff | 1.08 | 85 | typical | 0 |
| sf_hot | sf | 1.08 | 85 | typical | 0 |
| fs_cold | fs | 1.08 | -40 | typical | 50 |
| tt_wcs | tt | 1.08 | 27 | wcs | 50 |
| tt_bcs | tt | 1.08 | 27 | bcs | 0 |
| ss_bcs | ss | 1.08 | -40 | bcs | 50 |
| ff_wcs | ff | 1.08 | 85 | wcs | 0 |

## Run

Run on commit d8f27be219fd76c31dcb748551251b37084d40cf, with uncommitted changes to Makefile, benches/count.inc, benches/ota_ac.sp, doc/design_review.rst, doc/failures.md, ip/bias.spice, ip/dac.spice, ip/ota.spice, measure/bias_start.py, measure/ota_ac.py, signoff/khulomb.toml, signoff/pending, tests/test_bias_start.py, tests/test_ota_post.py and files not yet committed: benches/count_fixture.inc, benches/count_powerup.sp, benches/ota_alone.sp, crossings/, doc/ota_layout.md, doc/ota_layout.png, layout/, measure/ota_alone.py, measure/powerup.py, signoff/ota.toml, tests/cases/ota_renumbered.spice, tests/cases/ota_renumbered_show.log, tests/cases/powerup_garbled.txt, tests/faults/, tests/test_ota_alone.py, tests/test_powerup.py.

ss_cold_typical: run again at 08:05 UTC, once the count benches had taken uic; the working tree then: .ci/run, Makefile, benches/count.inc, benches/ota_ac.sp, benches/ota_fixture.inc, doc/design_review.rst, doc/failures.md, ip/bias.spice, ip/dac.spice, ip/ota.spice, ip/retime.spice, measure/bias_start.py, measure/ota_ac.py, signoff/khulomb.toml, signoff/pending, tests/test_bias_start.py, tests/test_ota_post.py, benches/count_fixture.inc, benches/count_powerup.sp, benches/ota_alone.sp, crossings/, doc/crossings.md, doc/ota_layout.md, doc/ota_layout.png, layout/, measure/ota_alone.py, measure/powerup.py, signoff/ota.toml, tests/cases/ota_renumbered.spice, tests/cases/ota_renumbered_show.log, tests/cases/powerup_garbled.txt, tests/faults/, tests/test_ota_alone.py, tests/test_powerup.py.

signoff's note on the netlists: Schematic of bias, dac, comparator, clkbuf, retime. Cells simulated from their extracted layout, as the run folders' cells.spice name them: ota. signoff's row status reads 'on the schematic' in either case.

## Rows

Each cell gives the figure and whether the row's limit is met there.

| row | limit | unit | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| count error at +135 mV, 128 clocks, typical | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| count error at +135 mV, 128 clocks, every corner | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| OTA DC gain | at least 60 | dB | 84.807 met | 76.949 met | 76.71 met | 84.349 met | 81.529 met | 80.823 met | 84.481 met | 77.291 met |
| OTA unity-gain frequency in the integrator loop | at least 12 | MHz | 25.911 met | 26.843 met | 26.09 met | 26.749 met | 22.864 met | 31.267 met | 30.621 met | 23.218 met |
| OTA phase margin in the integrator loop | at least 60 | deg | 73.739 met | 75.108 met | 74.555 met | 75.774 met | 79.868 met | 71.112 met | 69.25 met | 80.249 met |
| phase margin of the OTA's common-mode feedback loop | at least 60 | deg | 67.658 met | 68.587 met | 68.73 met | 67.856 met | 71.847 met | 64.256 met | 63.55 met | 72.305 met |
| bias within 1% of final, after a 10 us supply ramp | at most 20 | us | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| bias current after start-up (the zero state gives nA) | at least 1 | uA | 3.5342 met | 6.0853 met | 6.0413 met | 3.6044 met | 4.2026 met | 5.5408 met | 4.0895 met | 5.3356 met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin | at most 1 | kOhm | 0.6813 met | 0.4052 met | 0.54362 met | 0.46443 met | 0.4932 met | 0.4932 met | 0.6813 met | 0.4052 met |
| source-drain voltage of the OTA input pair at the operating point | at least 200 | mV | 386.28 met | 224.1 met | 198.51 **not met** | 411.68 met | 328.01 met | 290.29 met | 382.14 met | 229.41 met |
| comparator decision time for a 1 mV input, worst polarity | at most 50 | ns | 2.1406 met | 0.97968 met | 1.4088 met | 1.3906 met | 1.3961 met | 1.3591 met | 2.1171 met | 1.0697 met |
| comparator mean supply current at 2 MHz | at most 5 | uA | 0.11586 met | 0.15247 met | 0.13759 met | 0.12258 met | 0.12792 met | 0.12538 met | 0.11456 met | 0.16032 met |
| half the difference of rise and fall delay at the DAC gates | at most 20 | ps | 5.3684 met | 4.6437 met | 3.6144 met | 4.9554 met | 4.4314 met | 4.3906 met | 5.373 met | 4.8808 met |
| overlap of Y and YB at the DAC gates | at most 30 | ps | 10.737 met | 9.2873 met | 7.2288 met | 9.9109 met | 8.8628 met | 8.7813 met | 10.746 met | 9.7616 met |
| skew between CK and CKB | at most 50 | ps | 7.9078 met | 8.9155 met | 8.6106 met | 11.424 met | 9.413 met | 9.413 met | 7.9078 met | 8.9157 met |
| clock buffer mean supply current at 2 MHz | at most 5 | uA | 0.14462 met | 0.17241 met | 0.1546 met | 0.14707 met | 0.14819 met | 0.14818 met | 0.14462 met | 0.17242 met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point | at least 50 | mV | 108.47 met | 56.71 met | 65.523 met | 69.737 met | 79.778 met | 89.917 met | 117.25 met | 51.338 met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 | at least 150, at most 150.5 | mV | 150.16 met | 150.23 met | 150.19 met | 150.22 met | 150.23 met | 150.19 met | 150.14 met | 150.25 met |

## Figures

Every figure that the benches printed, from the schematic unless the run section says otherwise.

| bench | figure | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ibias_ua | 3.5342 | 6.0853 | 6.0413 | 3.6044 | 4.2026 | 5.5408 | 4.0895 | 5.3356 |
| bias_start | istart_ua | 7.4952e-16 | 2.3218e-07 | 2.8055e-09 | 7.0316e-13 | 2.6245e-10 | 1.0142e-10 | 4.6525e-16 | 3.7509e-07 |
| bias_start | settle_from_start_us | 9.7259 | 9.6352 | 9.6696 | 9.694 | 9.671 | 9.6956 | 9.7387 | 9.6224 |
| bias_start | settle_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_start | vocm_v | 0.6037 | 0.51804 | 0.63505 | 0.48883 | 0.53619 | 0.57686 | 0.62125 | 0.49463 |
| ota_ac | gain_db | 84.807 | 76.949 | 76.71 | 84.349 | 81.529 | 80.823 | 84.481 | 77.291 |
| ota_ac | margin_mv | 108.47 | 56.71 | 65.523 | 69.737 | 79.778 | 89.917 | 117.25 | 51.338 |
| ota_ac | model | none | none | none | none | none | none | none | none |
| ota_ac | pm_deg | 73.739 | 75.108 | 74.555 | 75.774 | 79.868 | 71.112 | 69.25 | 80.249 |
| ota_ac | ron_kohm | 0.69942 | 0.4106 | 0.55162 | 0.471 | 0.50028 | 0.50013 | 0.69931 | 0.41083 |
| ota_ac | ugf_mhz | 25.911 | 26.843 | 26.09 | 26.749 | 22.864 | 31.267 | 30.621 | 23.218 |
| ota_ac | vod_op_mv | 0.002361 | 0.0030659 | 0.0026231 | 0.0030085 | 0.0029942 | 0.0026802 | 0.0022051 | 0.0031289 |
| ota_ac | vsd_pair_mv | 386.28 | 224.1 | 198.51 | 411.68 | 328.01 | 290.29 | 382.14 | 229.41 |
| cmfb_ac | pm_deg | 67.658 | 68.587 | 68.73 | 67.856 | 71.847 | 64.256 | 63.55 | 72.305 |
| cmfb_ac | ugf_mhz | 8.0278 | 8.9228 | 8.6258 | 8.3459 | 7.1519 | 10.442 | 9.843 | 7.4753 |
| cmfb_ac | vocm_v | 0.60371 | 0.51805 | 0.63506 | 0.48884 | 0.5362 | 0.57687 | 0.62126 | 0.49464 |
| cmfb_ac | vod_op_mv | 0.002361 | 0.0030659 | 0.0026231 | 0.0030085 | 0.0029942 | 0.0026802 | 0.0022051 | 0.0031289 |
| frontend_null | fs_mv | 150.16 | 150.23 | 150.19 | 150.22 | 150.23 | 150.19 | 150.14 | 150.25 |
| frontend_null | vod_op_mv | -0.002361 | -0.0030659 | -0.0026231 | -0.0030085 | -0.0029942 | -0.0026802 | -0.0022051 | -0.0031289 |
| frontend_null | vos_mv | -0.00024878 | -5.457e-06 | -1.8614e-05 | -1.5463e-05 | -1.1656e-05 | -2.3032e-05 | -0.00030526 | -4.8995e-06 |
| dac_ron | ron_kohm | 0.6813 | 0.4052 | 0.54362 | 0.46443 | 0.4932 | 0.4932 | 0.6813 | 0.4052 |
| comparator_tran | idd_ua | 0.11586 | 0.15247 | 0.13759 | 0.12258 | 0.12792 | 0.12538 | 0.11456 | 0.16032 |
| comparator_tran | resolve_ns | 2.1406 | 0.97968 | 1.4088 | 1.3906 | 1.3961 | 1.3591 | 2.1171 | 1.0697 |
| retime_tran | clk_to_y_ns | 0.51636 | 0.3229 | 0.40359 | 0.40982 | 0.40482 | 0.40472 | 0.51637 | 0.32343 |
| retime_tran | half_diff_ps | 5.3684 | 4.6437 | 3.6144 | 4.9554 | 4.4314 | 4.3906 | 5.373 | 4.8808 |
| retime_tran | overlap_ps | 10.737 | 9.2873 | 7.2288 | 9.9109 | 8.8628 | 8.7813 | 10.746 | 9.7616 |
| clkbuf_tran | idd_ua | 0.14462 | 0.17241 | 0.1546 | 0.14707 | 0.14819 | 0.14818 | 0.14462 | 0.17242 |
| clkbuf_tran | skew_ps | 7.9078 | 8.9155 | 8.6106 | 11.424 | 9.413 | 9.413 | 7.9078 | 8.9157 |
| count_p135 | count | 122 | 122 | 122 | 122 | 122 | 122 | 122 | 122 |
| count_p135 | err_counts | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| count_p135 | idd_ua | 84.483 | 149.25 | 146.77 | 87.14 | 102.19 | 134.04 | 97.552 | 131.25 |
| count_p135 | v0_steps | 1.6985 | 1.7091 | 1.6452 | 1.7676 | 1.4499 | 2.1747 | 2.1012 | 1.4262 |
| count_p135 | vin_mv | 135 | 135 | 135 | 135 | 135 | 135 | 135 | 135 |

## Misses

Every row not met, figure missing or run that did not end cleanly:

- source-drain voltage of the OTA input pair at the operating point at sf_hot: 198.51 mV against at least 200 (missed on the schematic)
- sf_hot: signoff sim exited 1
