# lodrivesegdac crossing corners

Written by scripts/crossings.py from the run logs of make crossings, so it is not edited by hand. A corner name with dvdd, vdd or temp after it is that corner with those values set by a crossing row. The netlists line of each bench is signoff's own statement of the blocks that stayed schematic.

Run: make crossings, 4e3e1d1, 2026-12-23.

## headroom

Netlists: Schematic of bias, switch_lsb, switch_msb.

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

Netlists: Schematic of bias, clock_tree, latch, driver, switch_lsb and 2 more.

Limits: skew_ps at most 20, pair_current_min_pct at least 50, cs_dip_mv at most 75, cascode_edge_margin_mv at least 0, clk_to_crossing_ns none.

| Corner | skew_ps | pair_current_min_pct | cs_dip_mv | cascode_edge_margin_mv | clk_to_crossing_ns |
|---|---|---|---|---|---|
| ff_hot_wcs | 6.95 | 94.22 | 0.0963 | 396.7 | 0.2664 |
| ff_hot_wcs_dvdd_1.08_temp_85_vdd_1.08 | 8.2 | 96.03 | 0.1011 | 185.3 | 0.3718 |
| ff_hot_wcs_dvdd_1.08_vdd_1.32 | 7.51 | 95.3 | 0.0859 | 395.9 | 0.3395 |
| ff_hot_wcs_dvdd_1.32_vdd_1.08 | 7.73 | 95.48 | 0.1017 | 185.8 | 0.3008 |
| fs_cold | 9.71 | 95.34 | 0.1719 | 208.4 | 0.4612 |
| fs_cold_dvdd_1.08_temp_85_vdd_1.08 | 10.45 | 95.94 | 0.1375 | 159.4 | 0.459 |
| fs_cold_dvdd_1.08_vdd_1.32 | 8.36 | 94.59 | 0.1416 | 420.1 | 0.4128 |
| fs_cold_dvdd_1.32_vdd_1.08 | 9.26 | 94.56 | 0.1474 | 205.8 | 0.3473 |
| fs_hot | 10.45 | 95.94 | 0.1375 | 159.4 | 0.459 |
| fs_hot_dvdd_1.08_temp_85_vdd_1.08 | 10.45 | 95.94 | 0.1375 | 159.4 | 0.459 |
| fs_hot_dvdd_1.08_vdd_1.32 | 9.35 | 95.24 | 0.1216 | 369.4 | 0.4151 |
| fs_hot_dvdd_1.32_vdd_1.08 | 9.97 | 95.34 | 0.135 | 158.3 | 0.363 |
| sf_cold | 7.5 | 95.85 | 0.144 | 148.5 | 0.4531 |
| sf_cold_dvdd_1.08_temp_85_vdd_1.08 | 8.25 | 96.38 | 0.1141 | 98.45 | 0.4484 |
| sf_cold_dvdd_1.08_vdd_1.32 | 6.85 | 95.31 | 0.1302 | 359.6 | 0.4091 |
| sf_cold_dvdd_1.32_vdd_1.08 | 7.2 | 95.14 | 0.1177 | 148.3 | 0.3386 |
| sf_hot | 8.25 | 96.38 | 0.1141 | 98.45 | 0.4484 |
| sf_hot_dvdd_1.08_temp_85_vdd_1.08 | 8.25 | 96.38 | 0.1141 | 98.45 | 0.4484 |
| sf_hot_dvdd_1.08_vdd_1.32 | 7.79 | 95.91 | 0.0999 | 307.5 | 0.4084 |
| sf_hot_dvdd_1.32_vdd_1.08 | 7.79 | 95.83 | 0.1092 | 99.01 | 0.3528 |
| ss_cold_bcs | 9.84 | 95.72 | 0.2079 | 123.7 | 0.5555 |
| ss_cold_bcs_dvdd_1.08_temp_85_vdd_1.08 | 10.56 | 96.24 | 0.1687 | 72.19 | 0.5536 |
| ss_cold_bcs_dvdd_1.08_vdd_1.32 | 8.39 | 95.32 | 0.1777 | 334.5 | 0.4954 |
| ss_cold_bcs_dvdd_1.32_vdd_1.08 | 9.27 | 94.95 | 0.1588 | 122.8 | 0.4046 |
| ss_cold_high | 7.65 | 94.05 | 0.1434 | 334.3 | 0.3497 |
| ss_cold_high_dvdd_1.08_temp_85_vdd_1.08 | 10.54 | 96.39 | 0.1619 | 72.09 | 0.5727 |
| ss_cold_high_dvdd_1.08_vdd_1.32 | 8.3 | 95.52 | 0.1646 | 334.4 | 0.5125 |
| ss_cold_high_dvdd_1.32_vdd_1.08 | 9.3 | 95.17 | 0.1557 | 122.8 | 0.4179 |

## array_block

Netlists: Schematic of bias, switch_lsb, switch_msb.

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
| fs_hot | 0 | 3.189 | 17.68 |
| sf_cold | 0 | 2.178 | 17.79 |
| sf_cold_ahi | 0 | 2.174 | 18.53 |
| sf_cold_dhi | 0 | 2.178 | 17.79 |
| sf_hot | 0 | 3.163 | 17.71 |
| ss_cold_bcs | 0 | 2.149 | 17.46 |
| ss_cold_dhi | 0 | 2.192 | 17.46 |
| ss_cold_high | 0 | 2.187 | 18.24 |
| ss_hot_low | 0 | 3.181 | 17.44 |

## latch_block

Netlists: Schematic of clock_tree, sg13g2_buf_2, latch, driver, switch_lsb and 1 more.

Limits: wrong_captures at most 0, clk_to_cross_rise_ns at most 0.6, clk_to_cross_fall_ns at most 0.6, msb_minus_lsb_rise_ps none, latch_rest_current_ua none.

| Corner | wrong_captures | clk_to_cross_rise_ns | clk_to_cross_fall_ns | msb_minus_lsb_rise_ps | latch_rest_current_ua |
|---|---|---|---|---|---|
| ff_hot_dhi | 0 | 0.2995 | 0.2958 | -7.6 | 0.2493 |
| ff_hot_low | 0 | 0.3689 | 0.3688 | -7.98 | 0.06848 |
| ff_hot_wcs | 0 | 0.2734 | 0.2735 | -6.7 | 0.07572 |
| fs_cold | 0 | 0.4709 | 0.4712 | -9.87 | 0.01385 |
| fs_cold_ahi | 0 | 0.4157 | 0.4213 | -8.08 | 0.01635 |
| fs_cold_dhi | 0 | 0.3564 | 0.3511 | -9.72 | 0.01382 |
| fs_hot | 0 | 0.4704 | 0.4703 | -10.63 | 0.04669 |
| sf_cold | 0 | 0.4608 | 0.4608 | -7.89 | 0.01115 |
| sf_cold_ahi | 0 | 0.4093 | 0.4158 | -6.35 | 0.008662 |
| sf_cold_dhi | 0 | 0.3458 | 0.3391 | -7.44 | 0.01274 |
| sf_hot | 0 | 0.457 | 0.4573 | -8.09 | 0.03485 |
| ss_cold_bcs | 0 | 0.5659 | 0.566 | -10.39 | 0.01073 |
| ss_cold_dhi | 0 | 0.4272 | 0.4192 | -10.03 | 0.01008 |
| ss_cold_high | 0 | 0.357 | 0.3571 | -7.53 | 0.0101 |
| ss_hot_low | 0 | 0.5842 | 0.5845 | -10.98 | 0.02212 |

## driver_block

Netlists: Schematic of sg13g2_inv_2, sg13g2_buf_2, latch, driver, switch_msb.

Limits: partner_below_avdd_at_fall_mv at most 75, pair_current_min_pct at least 50, idle_current_ua none.

| Corner | partner_below_avdd_at_fall_mv | pair_current_min_pct | idle_current_ua |
|---|---|---|---|
| ff_hot_dhi | 14.97 | 64.42 | 0.01101 |
| ff_hot_low | 16.28 | 68.18 | 0.02068 |
| ff_hot_wcs | 36.2 | 63.52 | 0.02534 |
| fs_cold | 14.69 | 67.89 | -0.0001097 |
| fs_cold_ahi | 34.24 | 62.76 | 0.001569 |
| fs_cold_dhi | 14.03 | 63.45 | 1.595e-05 |
| fs_hot | 23.48 | 72.06 | 0.001641 |
| sf_cold | 6.326 | 70.58 | -0.0001263 |
| sf_cold_ahi | 18.37 | 65.71 | 0.02185 |
| sf_cold_dhi | 6.384 | 65.92 | 2.906e-05 |
| sf_hot | 10.19 | 74.72 | 0.007151 |
| ss_cold_bcs | 7.939 | 70.5 | -0.0003995 |
| ss_cold_dhi | 8.81 | 69.77 | -0.000185 |
| ss_cold_high | 21.65 | 62.05 | 9.743e-06 |
| ss_hot_low | 14.07 | 77.78 | 0.000651 |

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

Figures outside their limit or missing: 0.
