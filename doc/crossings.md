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

Run on commit f7e7f12ea888d9d1e7787b488b52f6a1f76e6db2.

signoff's note on the netlists: Schematic of bias, dac, comparator, clkbuf, retime. Cells simulated from their extracted layout, as the run folders' cells.spice name them: ota. signoff's row status reads 'on the schematic' in either case.

## Rows

Each cell gives the figure and whether the row's limit is met there.

| row | limit | unit | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| count error at +135 mV, 128 clocks, typical | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| count error at +135 mV, 128 clocks, every corner | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| OTA DC gain | at least 60 | dB | 84.594 met | 76.856 met | 76.335 met | 84.393 met | 81.516 met | 80.538 met | 84.178 met | 77.296 met |
| OTA unity-gain frequency in the integrator loop | at least 12 | MHz | 25.303 met | 26.766 met | 25.066 met | 28.036 met | 23.874 met | 30.017 met | 28.484 met | 24.147 met |
| OTA phase margin in the integrator loop | at least 60 | deg | 88.252 met | 94.125 met | 92.661 met | 95.824 met | 98.657 met | 89.114 met | 80.993 met | 98.632 met |
| phase margin of the OTA's common-mode feedback loop | at least 60 | deg | 76.463 met | 78.589 met | 78.156 met | 78.435 met | 81.581 met | 74.297 met | 71.871 met | 81.963 met |
| bias within 1% of final, after a 10 us supply ramp | at most 20 | us | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| bias current after start-up (the zero state gives nA) | at least 1 | uA | 3.5342 met | 6.0853 met | 6.0413 met | 3.6044 met | 4.2026 met | 5.5408 met | 4.0895 met | 5.3356 met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin | at most 1 | kOhm | 0.6813 met | 0.4052 met | 0.54362 met | 0.46443 met | 0.4932 met | 0.4932 met | 0.6813 met | 0.4052 met |
| source-drain voltage of the OTA input pair at the operating point | at least 200 | mV | 395.75 met | 231.06 met | 205.97 met | 421.1 met | 336.44 met | 298.81 met | 391.63 met | 236.4 met |
| comparator decision time for a 1 mV input, worst polarity | at most 50 | ns | 2.1432 met | 1.0541 met | 1.4103 met | 1.393 met | 1.3967 met | 1.3591 met | 2.1197 met | 1.0696 met |
| comparator mean supply current at 2 MHz | at most 5 | uA | 0.11836 met | 0.16154 met | 0.13988 met | 0.12519 met | 0.13049 met | 0.12797 met | 0.11707 met | 0.16281 met |
| half the difference of rise and fall delay at the DAC gates | at most 20 | ps | 7.4492 met | 5.3542 met | 8.0177 met | 4.8469 met | 4.6562 met | 5.5367 met | 7.8717 met | 5.0986 met |
| overlap of Y and YB at the DAC gates | at most 30 | ps | 16.831 met | 15.475 met | 20.337 met | 9.4746 met | 12.369 met | 14.218 met | 17.987 met | 14.946 met |
| skew between CK and CKB | at most 50 | ps | 3.0161 met | 5.0688 met | 4.434 met | 6.906 met | 4.8375 met | 4.8375 met | 3.0161 met | 5.0688 met |
| clock buffer mean supply current at 2 MHz | at most 5 | uA | 0.15086 met | 0.17927 met | 0.16122 met | 0.1534 met | 0.15472 met | 0.15471 met | 0.15086 met | 0.17927 met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point | at least 50 | mV | 87.1 met | 58.104 met | 73.389 met | 69.919 met | 80.049 met | 90.393 met | 94.716 met | 52.581 met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 | at least 150, at most 150.5 | mV | 150.16 met | 150.23 met | 150.19 met | 150.23 met | 150.23 met | 150.19 met | 150.14 met | 150.25 met |

## Figures

Every figure that the benches printed, from the schematic unless the run section says otherwise.

| bench | figure | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ibias_ua | 3.5342 | 6.0853 | 6.0413 | 3.6044 | 4.2026 | 5.5408 | 4.0895 | 5.3356 |
| bias_start | istart_ua | 7.4952e-16 | 2.3218e-07 | 2.8055e-09 | 7.0316e-13 | 2.6245e-10 | 1.0142e-10 | 4.6525e-16 | 3.7509e-07 |
| bias_start | line_pct_per_v | 48.388 | 31.309 | 34.222 | 43.861 | 38.294 | 38.178 | 48.288 | 31.3 |
| bias_start | settle_from_start_us | 9.726 | 9.6352 | 9.6696 | 9.694 | 9.671 | 9.6956 | 9.7388 | 9.6224 |
| bias_start | settle_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_start | vocm_v | 0.60413 | 0.51883 | 0.63582 | 0.48928 | 0.53673 | 0.57751 | 0.62174 | 0.49536 |
| ota_ac | gain_db | 84.594 | 76.856 | 76.335 | 84.393 | 81.516 | 80.538 | 84.178 | 77.296 |
| ota_ac | margin_mv | 87.1 | 58.104 | 73.389 | 69.919 | 80.049 | 90.393 | 94.716 | 52.581 |
| ota_ac | model | none | none | none | none | none | none | none | none |
| ota_ac | pm_deg | 88.252 | 94.125 | 92.661 | 95.824 | 98.657 | 89.114 | 80.993 | 98.632 |
| ota_ac | ron_kohm | 0.69942 | 0.4106 | 0.55162 | 0.471 | 0.50028 | 0.50013 | 0.69931 | 0.41083 |
| ota_ac | ugf_mhz | 25.303 | 26.766 | 25.066 | 28.036 | 23.874 | 30.017 | 28.484 | 24.147 |
| ota_ac | vod_op_mv | 0.0023834 | 0.003088 | 0.0026452 | 0.0030309 | 0.0030162 | 0.0027027 | 0.0022276 | 0.0031508 |
| ota_ac | vsd_pair_mv | 395.75 | 231.06 | 205.97 | 421.1 | 336.44 | 298.81 | 391.63 | 236.4 |
| cmfb_ac | pm_deg | 76.463 | 78.589 | 78.156 | 78.435 | 81.581 | 74.297 | 71.871 | 81.963 |
| cmfb_ac | ugf_mhz | 6.3307 | 7.1014 | 6.8357 | 6.647 | 5.68 | 8.2775 | 7.7436 | 5.9564 |
| cmfb_ac | vocm_v | 0.60414 | 0.51884 | 0.63583 | 0.48929 | 0.53674 | 0.57752 | 0.62175 | 0.49537 |
| cmfb_ac | vod_op_mv | 0.0023834 | 0.003088 | 0.0026452 | 0.0030309 | 0.0030162 | 0.0027027 | 0.0022276 | 0.0031508 |
| frontend_null | fs_mv | 150.16 | 150.23 | 150.19 | 150.23 | 150.23 | 150.19 | 150.14 | 150.25 |
| frontend_null | vod_op_mv | -0.0023834 | -0.003088 | -0.0026452 | -0.0030309 | -0.0030162 | -0.0027027 | -0.0022276 | -0.0031508 |
| frontend_null | vos_mv | -0.00024871 | -5.5405e-06 | -1.8661e-05 | -1.5436e-05 | -1.1718e-05 | -2.3038e-05 | -0.00030535 | -4.9465e-06 |
| dac_ron | ron_kohm | 0.6813 | 0.4052 | 0.54362 | 0.46443 | 0.4932 | 0.4932 | 0.6813 | 0.4052 |
| comparator_tran | idd_high_cm_ua | 0.11836 | 0.16154 | 0.13988 | 0.12519 | 0.13049 | 0.12797 | 0.11707 | 0.16281 |
| comparator_tran | idd_low_cm_ua | 0.11603 | 0.15902 | 0.13772 | 0.12261 | 0.1281 | 0.12556 | 0.11476 | 0.16028 |
| comparator_tran | idd_ua | 0.11836 | 0.16154 | 0.13988 | 0.12519 | 0.13049 | 0.12797 | 0.11707 | 0.16281 |
| comparator_tran | resolve_high_cm_ns | 2.0227 | 1.0279 | 1.3573 | 1.3506 | 1.3503 | 1.313 | 1.9992 | 1.0433 |
| comparator_tran | resolve_low_cm_ns | 2.1432 | 1.0541 | 1.4103 | 1.393 | 1.3967 | 1.3591 | 2.1197 | 1.0696 |
| comparator_tran | resolve_ns | 2.1432 | 1.0541 | 1.4103 | 1.393 | 1.3967 | 1.3591 | 2.1197 | 1.0696 |
| retime_tran | clk_to_ch_ns | 0.51542 | 0.32063 | 0.40224 | 0.4093 | 0.40507 | 0.3991 | 0.5114 | 0.32292 |
| retime_tran | clk_to_y_ns | 0.52266 | 0.32684 | 0.40712 | 0.41472 | 0.41031 | 0.41056 | 0.52249 | 0.3269 |
| retime_tran | half_diff_ch_ps | 7.4492 | 5.3542 | 8.0177 | 2.6902 | 4.6562 | 5.5367 | 7.8717 | 5.0986 |
| retime_tran | half_diff_ps | 7.4492 | 5.3542 | 8.0177 | 4.8469 | 4.6562 | 5.5367 | 7.8717 | 5.0986 |
| retime_tran | half_diff_y_ps | 5.5537 | 4.8983 | 3.557 | 4.8469 | 4.4489 | 4.4774 | 5.4255 | 4.9362 |
| retime_tran | overlap_ch_ps | 16.831 | 15.475 | 20.337 | 7.7384 | 12.369 | 14.218 | 17.987 | 14.946 |
| retime_tran | overlap_ps | 16.831 | 15.475 | 20.337 | 9.4746 | 12.369 | 14.218 | 17.987 | 14.946 |
| retime_tran | overlap_y_ps | 11.045 | 9.7732 | 7.0686 | 9.4746 | 8.716 | 8.8503 | 11.018 | 9.8282 |
| clkbuf_tran | idd_ua | 0.15086 | 0.17927 | 0.16122 | 0.1534 | 0.15472 | 0.15471 | 0.15086 | 0.17927 |
| clkbuf_tran | skew_ps | 3.0161 | 5.0688 | 4.434 | 6.906 | 4.8375 | 4.8375 | 3.0161 | 5.0688 |
| count_p135 | count | 122 | 122 | 122 | 122 | 122 | 122 | 122 | 122 |
| count_p135 | err_counts | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| count_p135 | idd_ua | 84.624 | 149.48 | 146.96 | 87.287 | 102.35 | 134.22 | 97.7 | 131.47 |
| count_p135 | v0_steps | 1.7553 | 1.6751 | 1.6975 | 1.7176 | 1.4131 | 2.1077 | 2.1623 | 1.3889 |
| count_p135 | vin_mv | 135 | 135 | 135 | 135 | 135 | 135 | 135 | 135 |

## Misses

None: every row is met at every crossing, and every run ended cleanly.
