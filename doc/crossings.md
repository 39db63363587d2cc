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

Run on commit 40ef7ea83e6fe238e64454d544de65a888f52294.

signoff's note on the netlists: Schematic of bias, dac, comparator, clkbuf, retime. Cells simulated from their extracted layout, as the run folders' cells.spice name them: ota. signoff's row status reads 'on the schematic' in either case.

## Rows

Each cell gives the figure and whether the row's limit is met there.

| row | limit | unit | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| count error at +135 mV, 128 clocks, typical | at least -2, at most 2 | counts | 0.4 met | 0.4 met | not run | not run | not run | not run | not run | not run |
| count error at +135 mV, 128 clocks, every corner | at least -2, at most 2 | counts | 0.4 met | 0.4 met | not run | not run | not run | not run | not run | not run |
| OTA DC gain | at least 60 | dB | 85.601 met | 78.046 met | not run | not run | not run | not run | not run | not run |
| OTA unity-gain frequency in the integrator loop | at least 12 | MHz | 25.667 met | 27.073 met | not run | not run | not run | not run | not run | not run |
| OTA phase margin in the integrator loop | at least 60 | deg | 76.369 met | 81.634 met | not run | not run | not run | not run | not run | not run |
| phase margin of the OTA's common-mode feedback loop | at least 60 | deg | 77.335 met | 79.489 met | not run | not run | not run | not run | not run | not run |
| bias within 1% of final, after a 10 us supply ramp | at most 20 | us | 0 met | 0 met | not run | not run | not run | not run | not run | not run |
| bias current after start-up (the zero state gives nA) | at least 1 | uA | 3.5342 met | 6.0853 met | not run | not run | not run | not run | not run | not run |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin | at most 1 | kOhm | 0.6813 met | 0.4052 met | not run | not run | not run | not run | not run | not run |
| source-drain voltage of the OTA input pair at the operating point | at least 200 | mV | 386.64 met | 222.71 met | not run | not run | not run | not run | not run | not run |
| comparator decision time for a 1 mV input, worst polarity | at most 50 | ns | 2.1432 met | 1.0541 met | not run | not run | not run | not run | not run | not run |
| comparator mean supply current at 2 MHz | at most 5 | uA | 0.11836 met | 0.16154 met | not run | not run | not run | not run | not run | not run |
| half the difference of rise and fall delay at the DAC gates | at most 20 | ps | 7.4492 met | 5.3542 met | not run | not run | not run | not run | not run | not run |
| overlap of Y and YB at the DAC gates | at most 30 | ps | 16.831 met | 15.475 met | not run | not run | not run | not run | not run | not run |
| skew between CK and CKB | at most 50 | ps | 3.0161 met | 5.0688 met | not run | not run | not run | not run | not run | not run |
| clock buffer mean supply current at 2 MHz | at most 5 | uA | 0.15086 met | 0.17927 met | not run | not run | not run | not run | not run | not run |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point | at least 50 | mV | 87.141 met | 58.126 met | not run | not run | not run | not run | not run | not run |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 | at least 150, at most 150.5 | mV | 150.16 met | 150.23 met | not run | not run | not run | not run | not run | not run |

## Figures

Every figure that the benches printed, from the schematic unless the run section says otherwise.

| bench | figure | ss_cold_typical | ff_hot_low | sf_hot | fs_cold | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ibias_ua | 3.5342 | 6.0853 | none | none | none | none | none | none |
| bias_start | istart_ua | 7.4952e-16 | 2.3218e-07 | none | none | none | none | none | none |
| bias_start | line_pct_per_v | 48.388 | 31.309 | none | none | none | none | none | none |
| bias_start | settle_from_start_us | 9.726 | 9.6352 | none | none | none | none | none | none |
| bias_start | settle_us | 0 | 0 | none | none | none | none | none | none |
| bias_start | vocm_v | 0.60406 | 0.51877 | none | none | none | none | none | none |
| ota_ac | gain_db | 85.601 | 78.046 | none | none | none | none | none | none |
| ota_ac | margin_mv | 87.141 | 58.126 | none | none | none | none | none | none |
| ota_ac | model | none | none | none | none | none | none | none | none |
| ota_ac | pm_deg | 76.369 | 81.634 | none | none | none | none | none | none |
| ota_ac | ron_kohm | 0.69942 | 0.4106 | none | none | none | none | none | none |
| ota_ac | ugf_mhz | 25.667 | 27.073 | none | none | none | none | none | none |
| ota_ac | vod_op_mv | 0.002361 | 0.0030659 | none | none | none | none | none | none |
| ota_ac | vsd_pair_mv | 386.64 | 222.71 | none | none | none | none | none | none |
| cmfb_ac | pm_deg | 77.335 | 79.489 | none | none | none | none | none | none |
| cmfb_ac | ugf_mhz | 6.5065 | 7.2972 | none | none | none | none | none | none |
| cmfb_ac | vocm_v | 0.60407 | 0.51878 | none | none | none | none | none | none |
| cmfb_ac | vod_op_mv | 0.002361 | 0.0030659 | none | none | none | none | none | none |
| frontend_null | fs_mv | 150.16 | 150.23 | none | none | none | none | none | none |
| frontend_null | vod_op_mv | -0.002361 | -0.0030659 | none | none | none | none | none | none |
| frontend_null | vos_mv | -0.00024848 | -5.416e-06 | none | none | none | none | none | none |
| dac_ron | ron_kohm | 0.6813 | 0.4052 | none | none | none | none | none | none |
| comparator_tran | idd_high_cm_ua | 0.11836 | 0.16154 | none | none | none | none | none | none |
| comparator_tran | idd_low_cm_ua | 0.11603 | 0.15902 | none | none | none | none | none | none |
| comparator_tran | idd_ua | 0.11836 | 0.16154 | none | none | none | none | none | none |
| comparator_tran | resolve_high_cm_ns | 2.0227 | 1.0279 | none | none | none | none | none | none |
| comparator_tran | resolve_low_cm_ns | 2.1432 | 1.0541 | none | none | none | none | none | none |
| comparator_tran | resolve_ns | 2.1432 | 1.0541 | none | none | none | none | none | none |
| retime_tran | clk_to_ch_ns | 0.51542 | 0.32063 | none | none | none | none | none | none |
| retime_tran | clk_to_y_ns | 0.52266 | 0.32684 | none | none | none | none | none | none |
| retime_tran | half_diff_ch_ps | 7.4492 | 5.3542 | none | none | none | none | none | none |
| retime_tran | half_diff_ps | 7.4492 | 5.3542 | none | none | none | none | none | none |
| retime_tran | half_diff_y_ps | 5.5537 | 4.8983 | none | none | none | none | none | none |
| retime_tran | overlap_ch_ps | 16.831 | 15.475 | none | none | none | none | none | none |
| retime_tran | overlap_ps | 16.831 | 15.475 | none | none | none | none | none | none |
| retime_tran | overlap_y_ps | 11.045 | 9.7732 | none | none | none | none | none | none |
| clkbuf_tran | idd_ua | 0.15086 | 0.17927 | none | none | none | none | none | none |
| clkbuf_tran | skew_ps | 3.0161 | 5.0688 | none | none | none | none | none | none |
| count_p135 | count | 122 | 122 | none | none | none | none | none | none |
| count_p135 | err_counts | 0.4 | 0.4 | none | none | none | none | none | none |
| count_p135 | idd_ua | 84.621 | 149.47 | none | none | none | none | none | none |
| count_p135 | v0_steps | 1.7097 | 1.7199 | none | none | none | none | none | none |
| count_p135 | vin_mv | 135 | 135 | none | none | none | none | none | none |

## Misses

Every row not met, figure missing or run that did not end cleanly:

- sf_hot: not run
- fs_cold: not run
- tt_wcs: not run
- tt_bcs: not run
- ss_bcs: not run
- ff_wcs: not run
