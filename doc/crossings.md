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

Run on commit d608ce5a3592d7c640b9ae5ce35f271a9c59bb9b.

signoff's note on the netlists: Configured netlists. Cells simulated from their extracted layout, as the run folders' cells.spice name them: clkbuf, comparator, dac, frontend, ota, retime. signoff's row status reads 'on the schematic' in either case.

## Rows

Each cell gives the figure and whether the row's limit is met there.

| row | limit | unit | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| count error at +135 mV, 128 clocks, typical | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | no value **not met** | 0.4 met |
| count error at +135 mV, 128 clocks, every corner | at least -2, at most 2 | counts | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | 0.4 met | no value **not met** | 0.4 met |
| OTA DC gain | at least 60 | dB | 84.594 met | 76.856 met | 76.335 met | 84.393 met | 81.516 met | 80.538 met | 84.178 met | 77.296 met |
| OTA unity-gain frequency in the integrator loop | at least 12 | MHz | 24.283 met | 25.514 met | 24 met | 26.684 met | 22.767 met | 28.673 met | 27.371 met | 22.982 met |
| OTA phase margin in the integrator loop | at least 60 | deg | 85.02 met | 90.606 met | 89.174 met | 92.348 met | 95.21 met | 85.585 met | 77.811 met | 95.166 met |
| phase margin of the OTA's common-mode feedback loop | at least 60 | deg | 76.805 met | 78.976 met | 78.538 met | 78.78 met | 81.908 met | 74.712 met | 72.257 met | 82.31 met |
| bias within 1% of final, after a 10 us supply ramp | at most 20 | us | 0.0032078 met | 0 met | 0 met | 0.0036664 met | 0 met | 0 met | 0 met | 0 met |
| bias current after start-up (the zero state gives nA) | at least 1 | uA | 3.5342 met | 6.0854 met | 6.0413 met | 3.6044 met | 4.2026 met | 5.5408 met | 4.0895 met | 5.3356 met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin | at most 1 | kOhm | 0.6813 met | 0.4052 met | 0.54362 met | 0.46443 met | 0.4932 met | 0.4932 met | 0.6813 met | 0.4052 met |
| source-drain voltage of the OTA input pair at the operating point | at least 200 | mV | 395.75 met | 231.06 met | 205.97 met | 421.1 met | 336.44 met | 298.81 met | 391.63 met | 236.4 met |
| comparator decision time for a 1 mV input, worst polarity | at most 50 | ns | 4.0102 met | 1.9784 met | 2.6976 met | 2.6326 met | 2.6577 met | 2.6214 met | 3.9882 met | 1.9927 met |
| comparator mean supply current at 2 MHz | at most 5 | uA | 0.24097 met | 0.28735 met | 0.26369 met | 0.2471 met | 0.25341 met | 0.25088 met | 0.2397 met | 0.28863 met |
| half the difference of rise and fall delay at the DAC gates | at most 20 | ps | 11.829 met | 13.649 met | 13.436 met | 9.7954 met | 12.366 met | 12.077 met | 11.788 met | 13.637 met |
| overlap of Y and YB at the DAC gates | at most 30 | ps | 23.727 met | 27.492 met | 27.447 met | 20.292 met | 24.473 met | 24.426 met | 23.784 met | 27.507 met |
| skew between CK and CKB | at most 50 | ps | 14.785 met | 14.632 met | 16.823 met | 16.657 met | 15.518 met | 15.519 met | 14.785 met | 14.632 met |
| clock buffer mean supply current at 2 MHz | at most 5 | uA | 0.1537 met | 0.17963 met | 0.16303 met | 0.15537 met | 0.15666 met | 0.15666 met | 0.1537 met | 0.17963 met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point | at least 50 | mV | 87.1 met | 58.104 met | 73.387 met | 69.913 met | 80.049 met | 90.393 met | 94.716 met | 52.582 met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 | at least 150, at most 150.5 | mV | 150.16 met | 150.23 met | 150.19 met | 150.23 met | 150.23 met | 150.19 met | 150.14 met | 150.25 met |

## Figures

Every figure that the benches printed, from the schematic unless the run section says otherwise.

| bench | figure | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ibias_ua | 3.5342 | 6.0854 | 6.0413 | 3.6044 | 4.2026 | 5.5408 | 4.0895 | 5.3356 |
| bias_start | line_pct_per_v | 48.388 | 31.308 | 34.222 | 43.861 | 38.293 | 38.178 | 48.288 | 31.298 |
| bias_start | settle_from_start_us | 10.003 | 9.5372 | 9.5789 | 10.004 | 9.5558 | 9.6065 | 9.6426 | 9.5114 |
| bias_start | settle_us | 0.0032078 | 0 | 0 | 0.0036664 | 0 | 0 | 0 | 0 |
| bias_start | start_vgs_mv | -399.96 | -319.1 | -384.91 | -335.44 | -344.74 | -369.79 | -409.8 | -304.07 |
| bias_start | vocm_v | 0.60413 | 0.51883 | 0.63582 | 0.48928 | 0.53673 | 0.57751 | 0.62174 | 0.49536 |
| ota_ac | gain_db | 84.594 | 76.856 | 76.335 | 84.393 | 81.516 | 80.538 | 84.178 | 77.296 |
| ota_ac | margin_mv | 87.1 | 58.104 | 73.387 | 69.913 | 80.049 | 90.393 | 94.716 | 52.582 |
| ota_ac | model | none | none | none | none | none | none | none | none |
| ota_ac | pm_deg | 85.02 | 90.606 | 89.174 | 92.348 | 95.21 | 85.585 | 77.811 | 95.166 |
| ota_ac | ron_kohm | 0.69942 | 0.4106 | 0.55162 | 0.471 | 0.50028 | 0.50013 | 0.69931 | 0.41083 |
| ota_ac | ugf_mhz | 24.283 | 25.514 | 24 | 26.684 | 22.767 | 28.673 | 27.371 | 22.982 |
| ota_ac | vod_op_mv | 0.023834 | 0.030879 | 0.026452 | 0.030308 | 0.030162 | 0.027026 | 0.022276 | 0.031508 |
| ota_ac | vsd_pair_mv | 395.75 | 231.06 | 205.97 | 421.1 | 336.44 | 298.81 | 391.63 | 236.4 |
| cmfb_ac | pm_deg | 76.805 | 78.976 | 78.538 | 78.78 | 81.908 | 74.712 | 72.257 | 82.31 |
| cmfb_ac | ugf_mhz | 6.3315 | 7.1031 | 6.8373 | 6.6477 | 5.6803 | 8.2803 | 7.7456 | 5.9571 |
| cmfb_ac | vocm_v | 0.60414 | 0.51884 | 0.63583 | 0.48929 | 0.53674 | 0.57752 | 0.62175 | 0.49537 |
| cmfb_ac | vod_op_mv | 0.023834 | 0.030879 | 0.026452 | 0.030308 | 0.030162 | 0.027026 | 0.022276 | 0.031508 |
| frontend_null | fs_mv | 150.16 | 150.23 | 150.19 | 150.23 | 150.23 | 150.19 | 150.14 | 150.25 |
| frontend_null | vod_op_mv | -0.023834 | -0.030879 | -0.026452 | -0.030308 | -0.030162 | -0.027026 | -0.022276 | -0.031508 |
| frontend_null | vos_mv | -0.00024869 | -5.3915e-06 | -1.8694e-05 | -1.5514e-05 | -1.1829e-05 | -2.3044e-05 | -0.00030543 | -5.0665e-06 |
| dac_ron | ron_kohm | 0.6813 | 0.4052 | 0.54362 | 0.46443 | 0.4932 | 0.4932 | 0.6813 | 0.4052 |
| comparator_tran | idd_high_cm_ua | 0.24097 | 0.28735 | 0.26369 | 0.2471 | 0.25341 | 0.25088 | 0.2397 | 0.28863 |
| comparator_tran | idd_low_cm_ua | 0.23871 | 0.28487 | 0.26154 | 0.24467 | 0.2512 | 0.24865 | 0.23744 | 0.28617 |
| comparator_tran | idd_ua | 0.24097 | 0.28735 | 0.26369 | 0.2471 | 0.25341 | 0.25088 | 0.2397 | 0.28863 |
| comparator_tran | resolve_high_cm_ns | 3.6975 | 1.9097 | 2.5643 | 2.5133 | 2.5323 | 2.4972 | 3.6734 | 1.924 |
| comparator_tran | resolve_low_cm_ns | 4.0102 | 1.9784 | 2.6976 | 2.6326 | 2.6577 | 2.6214 | 3.9882 | 1.9927 |
| comparator_tran | resolve_ns | 4.0102 | 1.9784 | 2.6976 | 2.6326 | 2.6577 | 2.6214 | 3.9882 | 1.9927 |
| retime_tran | clk_to_ch_ns | 0.77501 | 0.45537 | 0.58994 | 0.59961 | 0.59196 | 0.58555 | 0.77069 | 0.45756 |
| retime_tran | clk_to_y_ns | 0.9568 | 0.57064 | 0.72649 | 0.74484 | 0.73565 | 0.73481 | 0.95671 | 0.57066 |
| retime_tran | half_diff_ch_ps | 6.6497 | 4.7114 | 9.9888 | 5.915 | 3.6574 | 4.2845 | 7.1689 | 4.5717 |
| retime_tran | half_diff_ps | 11.829 | 13.649 | 13.436 | 9.7954 | 12.366 | 12.077 | 11.788 | 13.637 |
| retime_tran | half_diff_y_ps | 11.829 | 13.649 | 13.436 | 9.7954 | 12.366 | 12.077 | 11.788 | 13.637 |
| retime_tran | overlap_ch_ps | 8.0264 | 9.7244 | 17.853 | 8.8489 | 5.3628 | 5.9933 | 8.8912 | 9.4394 |
| retime_tran | overlap_ps | 23.727 | 27.492 | 27.447 | 20.292 | 24.473 | 24.426 | 23.784 | 27.507 |
| retime_tran | overlap_y_ps | 23.727 | 27.492 | 27.447 | 20.292 | 24.473 | 24.426 | 23.784 | 27.507 |
| clkbuf_tran | idd_ua | 0.1537 | 0.17963 | 0.16303 | 0.15537 | 0.15666 | 0.15666 | 0.1537 | 0.17963 |
| clkbuf_tran | skew_ps | 14.785 | 14.632 | 16.823 | 16.657 | 15.518 | 15.519 | 14.785 | 14.632 |
| count_p135 | count | 122 | 122 | 122 | 122 | 122 | 122 | none | 122 |
| count_p135 | err_counts | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | none | 0.4 |
| count_p135 | idd_ua | 84.842 | 149.69 | 147.18 | 87.501 | 102.56 | 134.43 | none | 131.68 |
| count_p135 | v0_steps | 1.7432 | 1.6742 | 1.6952 | 1.7208 | 1.4121 | 2.1054 | none | 1.3885 |
| count_p135 | vin_mv | 135 | 135 | 135 | 135 | 135 | 135 | none | 135 |

## Misses

Every row not met, figure missing or run that did not end cleanly:

- count error at +135 mV, 128 clocks, typical at ss_bcs: no value counts against at least -2, at most 2 (not measured)
- count error at +135 mV, 128 clocks, every corner at ss_bcs: no value counts against at least -2, at most 2 (not measured)
- count_p135 at ss_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.09872e-06, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs/spec/count_p135/ss_bcs/run.log
- ss_bcs: signoff sim exited 1
