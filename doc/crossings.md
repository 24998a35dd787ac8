# lodrivesegdac crossing corners

Written by scripts/crossings.py from the run logs of make crossings, so it is not edited by hand. A corner name with dvdd, vdd or temp after it is that corner with those values set by a crossing row. The netlists line of each bench is signoff's own statement of the blocks that stayed schematic.

Run: make crossings on the circuits of 7866250, 2026-12-25, its benches run side by side in two parts.

## headroom

Netlists: Schematic of bias.

Limits: sink_margin_mv at least 0, cascode_margin_mv at least 0, switch_margin_mv at least 0.

| Corner | sink_margin_mv | cascode_margin_mv | switch_margin_mv |
|---|---|---|---|
| ff_hot_wcs | 59.24 | 407.7 | 159.4 |
| ff_hot_wcs_dvdd_1.08_temp_85_vdd_1.08 | 45.06 | 199.9 | 138.1 |
| ff_hot_wcs_dvdd_1.08_vdd_1.32 | 59.24 | 407.7 | 159.4 |
| ff_hot_wcs_dvdd_1.32_vdd_1.08 | 45.06 | 199.9 | 138.1 |
| fs_cold | 48.09 | 239.2 | 266.1 |
| fs_cold_dvdd_1.08_temp_85_vdd_1.08 | 45.16 | 173.4 | 163.4 |
| fs_cold_dvdd_1.08_vdd_1.32 | 60.57 | 448.7 | 287 |
| fs_cold_dvdd_1.32_vdd_1.08 | 48.09 | 239.2 | 266.1 |
| fs_hot | 45.16 | 173.4 | 163.4 |
| fs_hot_dvdd_1.08_temp_85_vdd_1.08 | 45.16 | 173.4 | 163.4 |
| fs_hot_dvdd_1.08_vdd_1.32 | 60.07 | 380.5 | 184.8 |
| fs_hot_dvdd_1.32_vdd_1.08 | 45.16 | 173.4 | 163.4 |
| sf_cold | 55.18 | 180.6 | 318 |
| sf_cold_dvdd_1.08_temp_85_vdd_1.08 | 50.66 | 115.1 | 215.7 |
| sf_cold_dvdd_1.08_vdd_1.32 | 68.68 | 389.1 | 339.1 |
| sf_cold_dvdd_1.32_vdd_1.08 | 55.18 | 180.6 | 318 |
| sf_hot | 50.66 | 115.1 | 215.7 |
| sf_hot_dvdd_1.08_temp_85_vdd_1.08 | 50.66 | 115.1 | 215.7 |
| sf_hot_dvdd_1.08_vdd_1.32 | 66.74 | 321.1 | 237.4 |
| sf_hot_dvdd_1.32_vdd_1.08 | 50.66 | 115.1 | 215.7 |
| ss_cold_bcs | 56.49 | 154.1 | 344.3 |
| ss_cold_bcs_dvdd_1.08_temp_85_vdd_1.08 | 50.8 | 88.51 | 242.9 |
| ss_cold_bcs_dvdd_1.08_vdd_1.32 | 70.72 | 362.1 | 365.5 |
| ss_cold_bcs_dvdd_1.32_vdd_1.08 | 56.49 | 154.1 | 344.3 |
| ss_cold_high | 70.72 | 362.1 | 365.5 |
| ss_cold_high_dvdd_1.08_temp_85_vdd_1.08 | 50.8 | 88.51 | 242.9 |
| ss_cold_high_dvdd_1.08_vdd_1.32 | 70.72 | 362.1 | 365.5 |
| ss_cold_high_dvdd_1.32_vdd_1.08 | 56.49 | 154.1 | 344.3 |

## slice

Netlists: Schematic of bias, clock_tree, latch, driver, sg13g2_buf_2.

Limits: skew_ps at most 20, pair_current_min_pct at least 50, cs_dip_mv at most 75, cascode_edge_margin_mv at least 0, clk_to_crossing_ns none.

| Corner | skew_ps | pair_current_min_pct | cs_dip_mv | cascode_edge_margin_mv | clk_to_crossing_ns |
|---|---|---|---|---|---|
| ff_hot_wcs | 7.3 | 98.08 | 19.89 | 391.2 | 0.2574 |
| ff_hot_wcs_dvdd_1.08_temp_85_vdd_1.08 | 9.06 | 98.02 | 13.33 | 190.1 | 0.3574 |
| ff_hot_wcs_dvdd_1.08_vdd_1.32 | 8.11 | 98.32 | 19 | 391.7 | 0.3285 |
| ff_hot_wcs_dvdd_1.32_vdd_1.08 | 8.79 | 97.83 | 13.78 | 189.3 | 0.2879 |
| fs_cold | 11.51 | 97.43 | 12.53 | 228.4 | 0.4427 |
| fs_cold_dvdd_1.08_temp_85_vdd_1.08 | 11.78 | 97.73 | 12.98 | 163 | 0.4427 |
| fs_cold_dvdd_1.08_vdd_1.32 | 8.9 | 97.94 | 16.49 | 434.1 | 0.4007 |
| fs_cold_dvdd_1.32_vdd_1.08 | 11.33 | 97.04 | 13.73 | 224.8 | 0.331 |
| fs_hot | 11.78 | 97.73 | 12.98 | 163 | 0.4427 |
| fs_hot_dvdd_1.08_temp_85_vdd_1.08 | 11.78 | 97.73 | 12.98 | 163 | 0.4427 |
| fs_hot_dvdd_1.08_vdd_1.32 | 10.03 | 98.14 | 17.94 | 365.4 | 0.404 |
| fs_hot_dvdd_1.32_vdd_1.08 | 11.49 | 97.49 | 13.63 | 162.7 | 0.3486 |
| sf_cold | 9.06 | 97.55 | 9.95 | 172.3 | 0.4353 |
| sf_cold_dvdd_1.08_temp_85_vdd_1.08 | 9.21 | 97.8 | 11.23 | 106.2 | 0.432 |
| sf_cold_dvdd_1.08_vdd_1.32 | 7.31 | 98.01 | 15.58 | 375.5 | 0.396 |
| sf_cold_dvdd_1.32_vdd_1.08 | 9.03 | 97.18 | 11.26 | 170.7 | 0.3234 |
| sf_hot | 9.21 | 97.8 | 11.23 | 106.2 | 0.432 |
| sf_hot_dvdd_1.08_temp_85_vdd_1.08 | 9.21 | 97.8 | 11.23 | 106.2 | 0.432 |
| sf_hot_dvdd_1.08_vdd_1.32 | 8.15 | 98.2 | 16.99 | 306.7 | 0.3959 |
| sf_hot_dvdd_1.32_vdd_1.08 | 8.96 | 97.55 | 11.7 | 106.2 | 0.3388 |
| ss_cold_bcs | 11.71 | 97.32 | 9.548 | 146.7 | 0.5351 |
| ss_cold_bcs_dvdd_1.08_temp_85_vdd_1.08 | 12.02 | 97.55 | 10.29 | 81.27 | 0.5354 |
| ss_cold_bcs_dvdd_1.08_vdd_1.32 | 8.97 | 97.87 | 14.06 | 350.4 | 0.4815 |
| ss_cold_bcs_dvdd_1.32_vdd_1.08 | 11.35 | 96.6 | 10.14 | 102.9 | 0.3881 |
| ss_cold_high | 8.49 | 97.4 | 16.39 | 347.9 | 0.336 |
| ss_cold_high_dvdd_1.08_temp_85_vdd_1.08 | 12.04 | 97.55 | 10.29 | 81.23 | 0.5486 |
| ss_cold_high_dvdd_1.08_vdd_1.32 | 8.97 | 97.88 | 14 | 350.5 | 0.4946 |
| ss_cold_high_dvdd_1.32_vdd_1.08 | 11.35 | 96.6 | 10.16 | 105 | 0.396 |

## array_block

Netlists: Schematic of bias.

Limits: full_scale_ma 0.9792 to 1.0608.

| Corner | full_scale_ma |
|---|---|
| ff_hot_dhi | 1.021 |
| ff_hot_low | 1.021 |
| ff_hot_wcs | 1.026 |
| fs_cold | 1.016 |
| fs_cold_ahi | 1.021 |
| fs_cold_dhi | 1.016 |
| fs_hot | 1.021 |
| sf_cold | 1.017 |
| sf_cold_ahi | 1.022 |
| sf_cold_dhi | 1.017 |
| sf_hot | 1.021 |
| ss_cold_bcs | 1.016 |
| ss_cold_dhi | 1.016 |
| ss_cold_high | 1.022 |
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
| ff_hot_dhi | 0 | 0.3068 | 0.3024 | -8.7 | 0.2382 |
| ff_hot_low | 0 | 0.3753 | 0.3749 | -9.15 | 0.05602 |
| ff_hot_wcs | 0 | 0.2791 | 0.2789 | -7.5 | 0.06461 |
| fs_cold | 0 | 0.4785 | 0.478 | -11.69 | 0.002928 |
| fs_cold_ahi | 0 | 0.4215 | 0.4266 | -9.16 | 0.00548 |
| fs_cold_dhi | 0 | 0.3657 | 0.3597 | -11.09 | 0.003684 |
| fs_hot | 0 | 0.4806 | 0.48 | -12.2 | 0.03272 |
| sf_cold | 0 | 0.4648 | 0.4642 | -9.07 | 0.0004511 |
| sf_cold_ahi | 0 | 0.4123 | 0.4187 | -7.54 | -0.002025 |
| sf_cold_dhi | 0 | 0.3519 | 0.345 | -8.52 | 0.002717 |
| sf_hot | 0 | 0.463 | 0.4625 | -9.26 | 0.02018 |
| ss_cold_bcs | 0 | 0.5734 | 0.5724 | -11.76 | 9.013e-05 |
| ss_cold_dhi | 0 | 0.4373 | 0.4286 | -11.24 | 0.0001761 |
| ss_cold_high | 0 | 0.3636 | 0.3632 | -8.43 | 0.0002167 |
| ss_hot_low | 0 | 0.5944 | 0.5935 | -12.49 | 0.007069 |

## driver_block

Netlists: Schematic of sg13g2_inv_2, sg13g2_buf_2, latch, driver.

Limits: partner_below_avdd_at_fall_mv at most 75, pair_current_min_pct at least 50, idle_current_ua none.

| Corner | partner_below_avdd_at_fall_mv | pair_current_min_pct | idle_current_ua |
|---|---|---|---|
| ff_hot_dhi | 16.64 | 99.68 | 0.01138 |
| ff_hot_low | 17.01 | 99.73 | 0.02105 |
| ff_hot_wcs | 37.04 | 99.67 | 0.02556 |
| fs_cold | 16.27 | 99.82 | 0.0003324 |
| fs_cold_ahi | 34.89 | 99.75 | 0.001687 |
| fs_cold_dhi | 16.61 | 99.78 | 0.0003411 |
| fs_hot | 25.84 | 99.76 | 0.002633 |
| sf_cold | 7.165 | 99.85 | 0.0005427 |
| sf_cold_ahi | 18.31 | 99.81 | 0.02199 |
| sf_cold_dhi | 7.275 | 99.82 | 0.0003665 |
| sf_hot | 11.02 | 99.79 | 0.00866 |
| ss_cold_bcs | 8.924 | 99.83 | 0.001578 |
| ss_cold_dhi | 10.56 | 99.84 | 0.0004919 |
| ss_cold_high | 23.67 | 99.77 | 0.0002465 |
| ss_hot_low | 15.6 | 99.8 | 0.008111 |

## tree_block

Netlists: Schematic of clock_tree, latch, driver.

Limits: skew_all_ps at most 10, clk_to_ck_ns none.

| Corner | skew_all_ps | clk_to_ck_ns |
|---|---|---|
| ff_hot_dhi | 0 | 0.08437 |
| ff_hot_low | 0 | 0.1138 |
| ff_hot_wcs | 0 | 0.09015 |
| fs_cold | 0 | 0.1388 |
| fs_cold_ahi | 0 | 0.1388 |
| fs_cold_dhi | 0 | 0.09374 |
| fs_hot | 0 | 0.1414 |
| sf_cold | 0 | 0.1414 |
| sf_cold_ahi | 0 | 0.1413 |
| sf_cold_dhi | 0 | 0.09505 |
| sf_hot | 0 | 0.1429 |
| ss_cold_bcs | 0 | 0.1641 |
| ss_cold_dhi | 0 | 0.1151 |
| ss_cold_high | 0 | 0.1151 |
| ss_hot_low | 0 | 0.1791 |

Figures outside their limit or missing: 0.
