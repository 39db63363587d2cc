# Crossings

The crossings are the corners between the specification's three, which its ranges allow and CI does not run: slow and cold, fast and hot at low supply, and the passives against the transistors. `make -j 2 crossings` runs each block's shortest bench, the front end's full-scale null, ota_ac and count_p135 at each of them, from crossings/crossings.toml, which includes signoff/khulomb.toml, and with it every leaf's layout, and adds these corners. A row with samples runs them at each crossing. The rows are the project's, judged by `signoff sim` at each crossing, and none of them gates CI. This page is written by crossings/render.py from the run's folders.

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

Run on commit 2f429b19c63ef3eef942e8fc3cf03c4f7a2ccae3.

signoff's note on the netlists: Configured netlists. As the run folders' cells.spice name them, the cells simulated from their extracted layout in every run (7): bias, clkbuf, comparator, dac, frontend, ota, retime; from their schematic in some run: none. signoff's row status reads 'on the schematic' in either case.

## Rows

Each cell gives the figure and whether the row's limit is met there.

| row | limit | unit | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| count error at +135 mV, 128 clocks, typical | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| count error at +135 mV, 128 clocks, every corner | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met |
| OTA DC gain | at least 60 | dB | 84.913 met | 76.395 met | 76.251 met | 84.43 met | 81.542 met | 80.573 met | 84.523 met | 77.035 met |
| OTA unity-gain frequency in the integrator loop | at least 12 | MHz | 24.309 met | 25.316 met | 23.967 met | 26.675 met | 22.771 met | 28.683 met | 27.418 met | 22.877 met |
| OTA phase margin in the integrator loop | at least 60 | deg | 84.851 met | 90.742 met | 89.186 met | 92.334 met | 95.205 met | 85.579 met | 77.716 met | 95.266 met |
| phase margin of the OTA's common-mode feedback loop | at least 60 | deg | 76.554 met | 78.988 met | 78.466 met | 78.673 met | 81.837 met | 74.619 met | 72.039 met | 82.345 met |
| bias within 1% of final, after a 10 us supply ramp | at most 20 | us | 0.0032268 met | 0 met | 0 met | 0.003666 met | 0 met | 0 met | 0 met | 0 met |
| bias current after start-up (the zero state gives nA) | at least 1 | uA | 3.5342 met | 6.0854 met | 6.0413 met | 3.6044 met | 4.2026 met | 5.5408 met | 4.0895 met | 5.3356 met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin | at most 1 | kOhm | 0.6813 met | 0.4052 met | 0.54362 met | 0.46443 met | 0.4932 met | 0.4932 met | 0.6813 met | 0.4052 met |
| source-drain voltage of the OTA input pair at the operating point | at least 200 | mV | 422.08 met | 212.66 met | 204.44 met | 429.89 met | 341.31 met | 301.65 met | 417.7 met | 219.59 met |
| comparator decision time for a 1 mV input, worst polarity | at most 50 | ns | 4.0133 met | 1.9934 met | 2.7039 met | 2.6454 met | 2.6684 met | 2.6334 met | 3.9898 met | 2.0077 met |
| comparator mean supply current at 2 MHz | at most 5 | uA | 0.24055 met | 0.28844 met | 0.26404 met | 0.24734 met | 0.25372 met | 0.25118 met | 0.23928 met | 0.28972 met |
| half the difference of rise and fall delay at the DAC gates | at most 20 | ps | 11.823 met | 13.54 met | 13.468 met | 9.795 met | 12.12 met | 12.114 met | 11.99 met | 13.56 met |
| overlap of Y and YB at the DAC gates | at most 30 | ps | 24.098 met | 27.213 met | 27.431 met | 20.283 met | 24.416 met | 24.47 met | 24.182 met | 27.284 met |
| skew between CK and CKB | at most 50 | ps | 15.934 met | 13.571 met | 16.499 met | 16.035 met | 15.323 met | 15.334 met | 15.94 met | 13.575 met |
| clock buffer mean supply current at 2 MHz | at most 5 | uA | 0.15516 met | 0.18005 met | 0.1636 met | 0.1563 met | 0.15738 met | 0.15738 met | 0.15516 met | 0.18004 met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point | at least 50 | mV | 83.756 met | 73.547 met | 73.544 met | 60.361 met | 75.128 met | 87.505 met | 89.322 met | 68.744 met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes, in every one of 10 fixed-seed mismatch samples | at least 50 | mV | 79.726 met | 62.902 met | 49.83 **not met** | 52.607 met | 67.217 met | 79.525 met | 85.105 met | 58.296 met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 | at least 150, at most 150.5 | mV | 150.16 met | 150.23 met | 150.19 met | 150.23 met | 150.23 met | 150.19 met | 150.14 met | 150.25 met |

## Figures

Every figure that the benches printed, from the schematic unless the run section says otherwise.

| bench | figure | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ibias_ua | 3.5342 | 6.0854 | 6.0413 | 3.6044 | 4.2026 | 5.5408 | 4.0895 | 5.3356 |
| bias_start | line_pct_per_v | 48.388 | 31.308 | 34.222 | 43.861 | 38.293 | 38.178 | 48.288 | 31.298 |
| bias_start | settle_from_start_us | 10.003 | 9.5372 | 9.5789 | 10.004 | 9.5558 | 9.6065 | 9.6426 | 9.5114 |
| bias_start | settle_us | 0.0032268 | 0 | 0 | 0.003666 | 0 | 0 | 0 | 0 |
| bias_start | start_vgs_mv | -399.96 | -319.1 | -384.91 | -335.44 | -344.74 | -369.79 | -409.8 | -304.07 |
| bias_start | vocm_v | 0.57 | 0.54336 | 0.63785 | 0.47785 | 0.53035 | 0.57379 | 0.58803 | 0.51782 |
| ota_ac | gain_db | 84.913 | 76.395 | 76.251 | 84.43 | 81.542 | 80.573 | 84.523 | 77.035 |
| ota_ac | margin_mv | 83.756 | 73.547 | 73.544 | 60.361 | 75.128 | 87.505 | 89.322 | 68.744 |
| ota_ac | model | none | none | none | none | none | none | none | none |
| ota_ac | pm_deg | 84.851 | 90.742 | 89.186 | 92.334 | 95.205 | 85.579 | 77.716 | 95.266 |
| ota_ac | ron_kohm | 0.69942 | 0.4106 | 0.55162 | 0.471 | 0.50028 | 0.50013 | 0.69931 | 0.41083 |
| ota_ac | ugf_mhz | 24.309 | 25.316 | 23.967 | 26.675 | 22.771 | 28.683 | 27.418 | 22.877 |
| ota_ac | vod_op_mv | 0.023834 | 0.030879 | 0.026452 | 0.030308 | 0.030162 | 0.027026 | 0.022276 | 0.031508 |
| ota_ac | vsd_pair_mv | 422.08 | 212.66 | 204.44 | 429.89 | 341.31 | 301.65 | 417.7 | 219.59 |
| cmfb_ac | pm_deg | 76.554 | 78.988 | 78.466 | 78.673 | 81.837 | 74.619 | 72.039 | 82.345 |
| cmfb_ac | ugf_mhz | 6.2671 | 7.1318 | 6.847 | 6.626 | 5.6795 | 8.2838 | 7.6809 | 5.9824 |
| cmfb_ac | vocm_v | 0.57001 | 0.54337 | 0.63786 | 0.47786 | 0.53036 | 0.5738 | 0.58804 | 0.51782 |
| cmfb_ac | vod_op_mv | 0.023834 | 0.030879 | 0.026452 | 0.030308 | 0.030162 | 0.027026 | 0.022276 | 0.031508 |
| frontend_null | fs_mv | 150.16 | 150.23 | 150.19 | 150.23 | 150.23 | 150.19 | 150.14 | 150.25 |
| frontend_null | vod_op_mv | -0.023834 | -0.030879 | -0.026452 | -0.030308 | -0.030162 | -0.027026 | -0.022276 | -0.031508 |
| frontend_null | vos_mv | -0.0002487 | -5.423e-06 | -1.8597e-05 | -1.5446e-05 | -1.1697e-05 | -2.3135e-05 | -0.00030532 | -4.9365e-06 |
| dac_ron | ron_kohm | 0.6813 | 0.4052 | 0.54362 | 0.46443 | 0.4932 | 0.4932 | 0.6813 | 0.4052 |
| comparator_tran | idd_high_cm_ua | 0.24055 | 0.28844 | 0.26404 | 0.24734 | 0.25372 | 0.25118 | 0.23928 | 0.28972 |
| comparator_tran | idd_low_cm_ua | 0.23829 | 0.28596 | 0.2618 | 0.24492 | 0.25139 | 0.24886 | 0.23702 | 0.28724 |
| comparator_tran | idd_ua | 0.24055 | 0.28844 | 0.26404 | 0.24734 | 0.25372 | 0.25118 | 0.23928 | 0.28972 |
| comparator_tran | resolve_high_cm_ns | 3.7019 | 1.9249 | 2.5731 | 2.528 | 2.5453 | 2.5104 | 3.6785 | 1.9392 |
| comparator_tran | resolve_low_cm_ns | 4.0133 | 1.9934 | 2.7039 | 2.6454 | 2.6684 | 2.6334 | 3.9898 | 2.0077 |
| comparator_tran | resolve_ns | 4.0133 | 1.9934 | 2.7039 | 2.6454 | 2.6684 | 2.6334 | 3.9898 | 2.0077 |
| retime_tran | clk_to_ch_ns | 0.77514 | 0.45515 | 0.5898 | 0.59995 | 0.59192 | 0.58583 | 0.77051 | 0.45732 |
| retime_tran | clk_to_y_ns | 0.95698 | 0.57021 | 0.72662 | 0.7453 | 0.73507 | 0.73515 | 0.95713 | 0.57028 |
| retime_tran | half_diff_ch_ps | 6.9951 | 4.6305 | 9.7604 | 5.8353 | 3.8152 | 4.3011 | 7.0856 | 4.5173 |
| retime_tran | half_diff_ps | 11.823 | 13.54 | 13.468 | 9.795 | 12.12 | 12.114 | 11.99 | 13.56 |
| retime_tran | half_diff_y_ps | 11.823 | 13.54 | 13.468 | 9.795 | 12.12 | 12.114 | 11.99 | 13.56 |
| retime_tran | overlap_ch_ps | 8.1852 | 9.635 | 17.775 | 8.8338 | 5.1508 | 6.0991 | 8.8868 | 9.3863 |
| retime_tran | overlap_ps | 24.098 | 27.213 | 27.431 | 20.283 | 24.416 | 24.47 | 24.182 | 27.284 |
| retime_tran | overlap_y_ps | 24.098 | 27.213 | 27.431 | 20.283 | 24.416 | 24.47 | 24.182 | 27.284 |
| clkbuf_tran | idd_ua | 0.15516 | 0.18005 | 0.1636 | 0.1563 | 0.15738 | 0.15738 | 0.15516 | 0.18004 |
| clkbuf_tran | skew_ps | 15.934 | 13.571 | 16.499 | 16.035 | 15.323 | 15.334 | 15.94 | 13.575 |
| count_p135 | count | 122 | 122 | 122 | 122 | 122 | 122 | 122 | 122 |
| count_p135 | err_counts | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| count_p135 | idd_ua | 84.591 | 149.77 | 147.12 | 87.354 | 102.46 | 134.34 | 97.665 | 131.76 |
| count_p135 | v0_steps | 1.6733 | 1.6724 | 1.6937 | 1.7195 | 1.4111 | 2.1035 | 2.1185 | 1.3868 |
| count_p135 | vin_mv | 135 | 135 | 135 | 135 | 135 | 135 | 135 | 135 |

## Misses

Every row not met, figure missing or run that did not end cleanly:

- least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes, in every one of 10 fixed-seed mismatch samples at sf_hot: 49.83 mV against at least 50 (missed)
- sf_hot: signoff sim exited 1
