# lodrivesegdac crossing corners

Written by scripts/crossings.py from the run logs of make crossings, so it is not edited by hand. A corner name with dvdd, vdd or temp after it is that corner with those values set by a crossing row. The netlists line of each bench is signoff's own statement of the blocks that stayed schematic.

Run: make crossings, 66c9e23, 2026-12-25.

## headroom

Netlists: Schematic of bias.

Limits: sink_margin_mv at least 0, cascode_margin_mv at least 0, switch_margin_mv at least 0.

| Corner | sink_margin_mv | cascode_margin_mv | switch_margin_mv |
|---|---|---|---|
| ff_hot_wcs | 58.59 | 391.7 | 222 |
| ff_hot_wcs_dvdd_1.08_temp_85_vdd_1.08 | 44.12 | 181.3 | 202.9 |
| ff_hot_wcs_dvdd_1.08_vdd_1.32 | 58.59 | 391.7 | 222 |
| ff_hot_wcs_dvdd_1.32_vdd_1.08 | 44.12 | 181.3 | 202.9 |
| fs_cold | 46.69 | 204.8 | 331.6 |
| fs_cold_dvdd_1.08_temp_85_vdd_1.08 | 44.16 | 154.5 | 229.8 |
| fs_cold_dvdd_1.08_vdd_1.32 | 59.52 | 416.3 | 351.1 |
| fs_cold_dvdd_1.32_vdd_1.08 | 46.69 | 204.8 | 331.6 |
| fs_hot | 44.16 | 154.5 | 229.8 |
| fs_hot_dvdd_1.08_temp_85_vdd_1.08 | 44.16 | 154.5 | 229.8 |
| fs_hot_dvdd_1.08_vdd_1.32 | 59.37 | 364.3 | 249 |
| fs_hot_dvdd_1.32_vdd_1.08 | 44.16 | 154.5 | 229.8 |
| sf_cold | 53.68 | 146.3 | 387.2 |
| sf_cold_dvdd_1.08_temp_85_vdd_1.08 | 49.51 | 94.99 | 287.8 |
| sf_cold_dvdd_1.08_vdd_1.32 | 67.56 | 357.2 | 406.5 |
| sf_cold_dvdd_1.32_vdd_1.08 | 53.68 | 146.3 | 387.2 |
| sf_hot | 49.51 | 94.99 | 287.8 |
| sf_hot_dvdd_1.08_temp_85_vdd_1.08 | 49.51 | 94.99 | 287.8 |
| sf_hot_dvdd_1.08_vdd_1.32 | 65.94 | 304.1 | 306.9 |
| sf_hot_dvdd_1.32_vdd_1.08 | 49.51 | 94.99 | 287.8 |
| ss_cold_bcs | 54.98 | 120.6 | 415.3 |
| ss_cold_bcs_dvdd_1.08_temp_85_vdd_1.08 | 49.56 | 67.78 | 318.7 |
| ss_cold_bcs_dvdd_1.08_vdd_1.32 | 69.59 | 331.2 | 434.4 |
| ss_cold_bcs_dvdd_1.32_vdd_1.08 | 54.98 | 120.6 | 415.3 |
| ss_cold_high | 69.59 | 331.2 | 434.4 |
| ss_cold_high_dvdd_1.08_temp_85_vdd_1.08 | 49.56 | 67.78 | 318.7 |
| ss_cold_high_dvdd_1.08_vdd_1.32 | 69.59 | 331.2 | 434.4 |
| ss_cold_high_dvdd_1.32_vdd_1.08 | 54.98 | 120.6 | 415.3 |

## slice

Netlists: Schematic of bias, clock_tree, latch, driver, sg13g2_buf_2.

Limits: skew_ps at most 20, pair_current_min_pct at least 50, cs_dip_mv at most 75, cascode_edge_margin_mv at least 0, clk_to_crossing_ns none.

| Corner | skew_ps | pair_current_min_pct | cs_dip_mv | cascode_edge_margin_mv | clk_to_crossing_ns |
|---|---|---|---|---|---|
| ff_hot_wcs | 4.81 | 97.54 | 24.01 | 372.1 | 0.2585 |
| ff_hot_wcs_dvdd_1.08_temp_85_vdd_1.08 | 6 | 97.38 | 17.13 | 167.9 | 0.3608 |
| ff_hot_wcs_dvdd_1.08_vdd_1.32 | 5.29 | 97.77 | 22.24 | 373.6 | 0.3308 |
| ff_hot_wcs_dvdd_1.32_vdd_1.08 | 5.77 | 97.12 | 17.89 | 167.3 | 0.2899 |
| fs_cold | 7.61 | 96.62 | 17.09 | 190.6 | 0.4482 |
| fs_cold_dvdd_1.08_temp_85_vdd_1.08 | 7.8 | 97.12 | 17.36 | 141.1 | 0.4461 |
| fs_cold_dvdd_1.08_vdd_1.32 | 5.86 | 97.15 | 21.89 | 397.6 | 0.4044 |
| fs_cold_dvdd_1.32_vdd_1.08 | 7.45 | 96.12 | 18.9 | 187.4 | 0.3343 |
| fs_hot | 7.8 | 97.12 | 17.36 | 141.1 | 0.4461 |
| fs_hot_dvdd_1.08_temp_85_vdd_1.08 | 7.8 | 97.12 | 17.36 | 141.1 | 0.4461 |
| fs_hot_dvdd_1.08_vdd_1.32 | 6.62 | 97.55 | 21.9 | 346.7 | 0.4058 |
| fs_hot_dvdd_1.32_vdd_1.08 | 7.6 | 96.76 | 18.68 | 139.2 | 0.3503 |
| sf_cold | 6.12 | 96.8 | 13.63 | 134.8 | 0.4425 |
| sf_cold_dvdd_1.08_temp_85_vdd_1.08 | 6.36 | 97.22 | 14.08 | 84.02 | 0.4377 |
| sf_cold_dvdd_1.08_vdd_1.32 | 4.9 | 97.25 | 19.37 | 340.3 | 0.4017 |
| sf_cold_dvdd_1.32_vdd_1.08 | 6.17 | 96.29 | 15.5 | 132.7 | 0.3278 |
| sf_hot | 6.36 | 97.22 | 14.08 | 84.02 | 0.4377 |
| sf_hot_dvdd_1.08_temp_85_vdd_1.08 | 6.36 | 97.22 | 14.08 | 84.02 | 0.4377 |
| sf_hot_dvdd_1.08_vdd_1.32 | 5.51 | 97.62 | 19.65 | 287.9 | 0.4004 |
| sf_hot_dvdd_1.32_vdd_1.08 | 6.17 | 96.85 | 15.49 | 82.81 | 0.3422 |
| ss_cold_bcs | 8.17 | 96.61 | 12.77 | 110.2 | 0.5435 |
| ss_cold_bcs_dvdd_1.08_temp_85_vdd_1.08 | 8.25 | 96.98 | 13.46 | 57.75 | 0.5417 |
| ss_cold_bcs_dvdd_1.08_vdd_1.32 | 6.1 | 97.13 | 17.53 | 316.3 | 0.488 |
| ss_cold_bcs_dvdd_1.32_vdd_1.08 | 8.11 | 96.01 | 15 | 107.4 | 0.3926 |
| ss_cold_high | 5.6 | 96.49 | 21.55 | 312.1 | 0.339 |
| ss_cold_high_dvdd_1.08_temp_85_vdd_1.08 | 8.32 | 96.99 | 13.46 | 57.72 | 0.5549 |
| ss_cold_high_dvdd_1.08_vdd_1.32 | 6.15 | 97.15 | 17.54 | 316.3 | 0.5011 |
| ss_cold_high_dvdd_1.32_vdd_1.08 | 8.08 | 96.02 | 15.01 | 107.4 | 0.4004 |

## array_block

Netlists: Schematic of bias.

Limits: full_scale_ma 0.9792 to 1.0608.

| Corner | full_scale_ma |
|---|---|
| ff_hot_dhi | 1.021 |
| ff_hot_low | 1.021 |
| ff_hot_wcs | 1.026 |
| fs_cold | 1.015 |
| fs_cold_ahi | 1.021 |
| fs_cold_dhi | 1.015 |
| fs_hot | 1.02 |
| sf_cold | 1.016 |
| sf_cold_ahi | 1.022 |
| sf_cold_dhi | 1.016 |
| sf_hot | 1.02 |
| ss_cold_bcs | 1.016 |
| ss_cold_dhi | 1.016 |
| ss_cold_high | 1.021 |
| ss_hot_low | 1.02 |

## bias_block

Netlists: Schematic of bias.

Limits: vbn_startup_overshoot_mv none, vbn_up_settle_us none, bias_current_ua at most 20.

| Corner | vbn_startup_overshoot_mv | vbn_up_settle_us | bias_current_ua |
|---|---|---|---|
| ff_hot_dhi | 0 | 3.17 | 17.94 |
| ff_hot_low | 0 | 3.17 | 17.94 |
| ff_hot_wcs | 0 | 3.228 | 18.45 |
| fs_cold | 0 | 2.197 | 17.77 |
| fs_cold_ahi | 0 | 2.193 | 18.48 |
| fs_cold_dhi | 0 | 2.197 | 17.77 |
| fs_hot | 0 | 3.19 | 17.68 |
| sf_cold | 0 | 2.179 | 17.79 |
| sf_cold_ahi | 0 | 2.174 | 18.53 |
| sf_cold_dhi | 0 | 2.179 | 17.79 |
| sf_hot | 0 | 3.163 | 17.71 |
| ss_cold_bcs | 0 | 2.149 | 17.46 |
| ss_cold_dhi | 0 | 2.192 | 17.46 |
| ss_cold_high | 0 | 2.187 | 18.24 |
| ss_hot_low | 0 | 3.182 | 17.44 |

## latch_block

Netlists: Schematic of clock_tree, sg13g2_buf_2, latch, driver.

Limits: wrong_captures at most 0, clk_to_cross_rise_ns at most 0.6, clk_to_cross_fall_ns at most 0.6, msb_minus_lsb_rise_ps none, latch_rest_current_ua none.

| Corner | wrong_captures | clk_to_cross_rise_ns | clk_to_cross_fall_ns | msb_minus_lsb_rise_ps | latch_rest_current_ua |
|---|---|---|---|---|---|
| ff_hot_dhi | 0 | 0.3061 | 0.3024 | -5.68 | 0.2493 |
| ff_hot_low | 0 | 0.3756 | 0.3755 | -5.91 | 0.06847 |
| ff_hot_wcs | 0 | 0.2782 | 0.2782 | -4.7 | 0.07572 |
| fs_cold | 5 (miss) | 0.4803 | 0.4804 | -7.53 | 0.01387 |
| fs_cold_ahi | 0 | 0.4217 | 0.4275 | -5.76 | 0.01637 |
| fs_cold_dhi | 5 (miss) | 0.3652 | 0.3598 | -7.2 | 0.01384 |
| fs_hot | 0 | 0.48 | 0.48 | -7.93 | 0.04669 |
| sf_cold | 0 | 0.4695 | 0.4695 | -6.16 | 0.01117 |
| sf_cold_ahi | 0 | 0.4153 | 0.422 | -4.69 | 0.008662 |
| sf_cold_dhi | 5 (miss) | 0.3539 | 0.3473 | -5.83 | 0.01277 |
| sf_hot | 0 | 0.466 | 0.4663 | -6.33 | 0.03487 |
| ss_cold_bcs | 0 | 0.5778 | 0.5779 | -8.19 | 0.01073 |
| ss_cold_dhi | 10 (miss) | 0.4385 | 0.4306 | -7.52 | 0.01008 |
| ss_cold_high | 10 (miss) | 0.3643 | 0.3642 | -5.75 | 0.0101 |
| ss_hot_low | 0 | 0.5966 | 0.5968 | -8.33 | 0.02214 |

## driver_block

Netlists: Schematic of sg13g2_inv_2, sg13g2_buf_2, latch, driver.

Limits: partner_below_avdd_at_fall_mv at most 75, pair_current_min_pct at least 50, idle_current_ua none.

| Corner | partner_below_avdd_at_fall_mv | pair_current_min_pct | idle_current_ua |
|---|---|---|---|
| ff_hot_dhi | 20.45 | 99.58 | 0.01125 |
| ff_hot_low | 21.75 | 99.63 | 0.02099 |
| ff_hot_wcs | 45.42 | 99.59 | 0.02553 |
| fs_cold | 19.98 | 99.78 | 0.0002962 |
| fs_cold_ahi | 42.99 | 99.72 | 0.001672 |
| fs_cold_dhi | 20.07 | 99.74 | 0.0002266 |
| fs_hot | 31.32 | 99.67 | 0.00275 |
| sf_cold | 8.653 | 99.82 | 0.0007648 |
| sf_cold_ahi | 23.05 | 99.76 | 0.02198 |
| sf_cold_dhi | 9.042 | 99.78 | 0.0002473 |
| sf_hot | 13.62 | 99.71 | 0.009285 |
| ss_cold_bcs | 10.54 | 99.79 | 0.003189 |
| ss_cold_dhi | 12.27 | 99.81 | 0.000372 |
| ss_cold_high | 29.87 | 99.74 | 0.000198 |
| ss_hot_low | 18.61 | 99.74 | 0.01365 |

## tree_block

Netlists: Schematic of clock_tree, latch, driver.

Limits: skew_all_ps at most 10, clk_to_ck_ns none.

| Corner | skew_all_ps | clk_to_ck_ns |
|---|---|---|
| ff_hot_dhi | 0 | 0.08447 |
| ff_hot_low | 0 | 0.1139 |
| ff_hot_wcs | 0 | 0.09003 |
| fs_cold | 0.01 | 0.1387 |
| fs_cold_ahi | 0.01 | 0.1387 |
| fs_cold_dhi | 0 | 0.09353 |
| fs_hot | 0 | 0.1414 |
| sf_cold | 0 | 0.1413 |
| sf_cold_ahi | 0 | 0.1413 |
| sf_cold_dhi | 0 | 0.09506 |
| sf_hot | 0 | 0.1429 |
| ss_cold_bcs | 0.01 | 0.164 |
| ss_cold_dhi | 0 | 0.1151 |
| ss_cold_high | 0 | 0.1151 |
| ss_hot_low | 0 | 0.1791 |

Figures outside their limit or missing: 5.
