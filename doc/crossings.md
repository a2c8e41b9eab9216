# Crossings

Each block's shortest bench run once at the crossings of the specification's ranges, with the NCAP cell extracted from its layout and the other blocks as schematic. Written by `make crossings` (crossings/run.py); each run is `signoff sim crossings/ulu_span_crossings.toml BENCH --corner C --samples 0`. A row named in the last column is one of the sign-off configuration's rows, judged at that crossing; a bench with no row is printed only.

| crossing | models, supply, temperature |
|---|---|
| fast_hot_low | ff, HBT, res and cap bcs, 1.14 V, 85 C |
| slow_passives_fast | ss, HBT wcs, res and cap bcs, 1.14 V, -20 C |
| fast_cap_slow_hot | ff, HBT and res bcs, cap wcs, 1.26 V, 85 C |
| res_slow_cap_fast | tt, res wcs, cap bcs, 1.2 V, 27 C |
| res_fast_cap_slow | tt, res bcs, cap wcs, 1.2 V, 27 C |

| block | bench | crossing | figures | rows |
|---|---|---|---|---|
| balun | balun | fast_hot_low | s11_4g_db -10.06, s11_10g_db -8.153, s11_band_max_db -8.153 | printed only |
| lna_stage | gain | fast_hot_low | s21_6g_db 14, av_db 18.46, gm_eff 0.2024 | function_tt met, function met |
| ncap_core | ncap_block | fast_hot_low | ceff_10g_code0_ff 5.196, ceff_10g_code8_ff -70.69, ceff_10g_code15_ff -83.97, g_10g_code15_ms -2.76 | printed only |
| bias | startup | fast_hot_low | start_ratio 1, startup_branch_ua 0.2589, i_ref_ua 120.8 | startup met, startup_branch met |
| detector | detector_law | fast_hot_low | law_err_db 0.0495, read_4g_a_mv 30.67, read_10g_a_mv 30.84 | printed only |
| whole amplifier | stability | fast_hot_low | k_min 1.3, k_min_all_codes 1.29, mu_min 1.322, s11_max_above_band 0.6785 | rollett met, rollett_all_codes met |
| balun | balun | slow_passives_fast | s11_4g_db -10.07, s11_10g_db -7.88, s11_band_max_db -7.88 | printed only |
| lna_stage | gain | slow_passives_fast | s21_6g_db 13.8, av_db 17.4, gm_eff 0.1785 | function_tt met, function met |
| ncap_core | ncap_block | slow_passives_fast | ceff_10g_code0_ff 9.029, ceff_10g_code8_ff -58.76, ceff_10g_code15_ff -73.17, g_10g_code15_ms -3.146 | printed only |
| bias | startup | slow_passives_fast | start_ratio 1, startup_branch_ua 0.2788, i_ref_ua 83.95 | startup met, startup_branch met |
| detector | detector_law | slow_passives_fast | law_err_db 0.0329, read_4g_a_mv 43.74, read_10g_a_mv 43.75 | printed only |
| whole amplifier | stability | slow_passives_fast | k_min 1.102, k_min_all_codes 1.102, mu_min 1.074, s11_max_above_band 0.771 | rollett met, rollett_all_codes met |
| balun | balun | fast_cap_slow_hot | s11_4g_db -9.828, s11_10g_db -8.936, s11_band_max_db -8.936 | printed only |
| lna_stage | gain | fast_cap_slow_hot | s21_6g_db 14, av_db 18.6, gm_eff 0.2056 | function_tt met, function met |
| ncap_core | ncap_block | fast_cap_slow_hot | ceff_10g_code0_ff 5.883, ceff_10g_code8_ff -80.62, ceff_10g_code15_ff -99.38, g_10g_code15_ms -3.657 | printed only |
| bias | startup | fast_cap_slow_hot | start_ratio 1, startup_branch_ua 0.3098, i_ref_ua 121.6 | startup met, startup_branch met |
| detector | detector_law | fast_cap_slow_hot | law_err_db 0.04604, read_4g_a_mv 39.21, read_10g_a_mv 39.32 | printed only |
| whole amplifier | stability | fast_cap_slow_hot | k_min 1.328, k_min_all_codes 1.317, mu_min 1.473, s11_max_above_band 0.69 | rollett met, rollett_all_codes met |
| balun | balun | res_slow_cap_fast | s11_4g_db -10.15, s11_10g_db -8.223, s11_band_max_db -8.223 | printed only |
| lna_stage | gain | res_slow_cap_fast | s21_6g_db 13.98, av_db 16.91, gm_eff 0.1657 | function_tt met, function met |
| ncap_core | ncap_block | res_slow_cap_fast | ceff_10g_code0_ff 8.591, ceff_10g_code8_ff -59.69, ceff_10g_code15_ff -75.81, g_10g_code15_ms -3.105 | printed only |
| bias | startup | res_slow_cap_fast | start_ratio 1, startup_branch_ua 0.3047, i_ref_ua 83.04 | startup met, startup_branch met |
| detector | detector_law | res_slow_cap_fast | law_err_db 0.02673, read_4g_a_mv 56.47, read_10g_a_mv 56.41 | printed only |
| whole amplifier | stability | res_slow_cap_fast | k_min 1.193, k_min_all_codes 1.188, mu_min 1.163, s11_max_above_band 0.7041 | rollett met, rollett_all_codes met |
| balun | balun | res_fast_cap_slow | s11_4g_db -9.818, s11_10g_db -8.78, s11_band_max_db -8.78 | printed only |
| lna_stage | gain | res_fast_cap_slow | s21_6g_db 13.93, av_db 18.05, gm_eff 0.1925 | function_tt met, function met |
| ncap_core | ncap_block | res_fast_cap_slow | ceff_10g_code0_ff 7.989, ceff_10g_code8_ff -72.8, ceff_10g_code15_ff -92.14, g_10g_code15_ms -3.904 | printed only |
| bias | startup | res_fast_cap_slow | start_ratio 1, startup_branch_ua 0.3047, i_ref_ua 101 | startup met, startup_branch met |
| detector | detector_law | res_fast_cap_slow | law_err_db 0.03695, read_4g_a_mv 46.7, read_10g_a_mv 46.71 | printed only |
| whole amplifier | stability | res_fast_cap_slow | k_min 1.273, k_min_all_codes 1.264, mu_min 1.31, s11_max_above_band 0.73 | rollett met, rollett_all_codes met |

Every run ran and met its rows.
