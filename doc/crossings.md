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
| balun | balun | fast_hot_low | s11_4g_db -11.75, s11_10g_db -6.689, s11_band_max_db -6.689 | printed only |
| lna_stage | gain | fast_hot_low | s21_6g_db 14.2, av_db 18.73, gm_eff 0.2107 | function_tt met, function met |
| ncap_core | ncap_block | fast_hot_low | ceff_10g_code0_ff 41.17, ceff_10g_code8_ff -22.49, ceff_10g_code15_ff -32.59, g_10g_code15_ms -1.506 | printed only |
| bias | startup | fast_hot_low | start_ratio 1, startup_branch_ua 0.2589, i_ref_ua 121.3 | startup met, startup_branch met |
| detector | detector_law | fast_hot_low | law_err_db 0.0495, read_4g_a_mv 30.67, read_10g_a_mv 30.84 | printed only |
| whole amplifier | stability | fast_hot_low | k_min 1.254, k_min_all_codes 1.245, mu_min 1.131, s11_max_above_band 0.973 | rollett met, rollett_all_codes met |
| balun | balun | slow_passives_fast | s11_4g_db -11.91, s11_10g_db -6.793, s11_band_max_db -6.793 | printed only |
| lna_stage | gain | slow_passives_fast | s21_6g_db 13.84, av_db 17.45, gm_eff 0.1814 | function_tt met, function met |
| ncap_core | ncap_block | slow_passives_fast | ceff_10g_code0_ff 45.55, ceff_10g_code8_ff -11.37, ceff_10g_code15_ff -22.59, g_10g_code15_ms -2.023 | printed only |
| bias | startup | slow_passives_fast | start_ratio 1, startup_branch_ua 0.2788, i_ref_ua 84.32 | startup met, startup_branch met |
| detector | detector_law | slow_passives_fast | law_err_db 0.0329, read_4g_a_mv 43.74, read_10g_a_mv 43.75 | printed only |
| whole amplifier | stability | slow_passives_fast | k_min 1.184, k_min_all_codes 1.179, mu_min 1.307, s11_max_above_band 0.969 | rollett met, rollett_all_codes met |
| balun | balun | fast_cap_slow_hot | s11_4g_db -10.81, s11_10g_db -6.38, s11_band_max_db -6.38 | printed only |
| lna_stage | gain | fast_cap_slow_hot | s21_6g_db 14.22, av_db 18.88, gm_eff 0.2142 | function_tt met, function met |
| ncap_core | ncap_block | fast_cap_slow_hot | ceff_10g_code0_ff 49.01, ceff_10g_code8_ff -24.86, ceff_10g_code15_ff -39.37, g_10g_code15_ms -1.908 | printed only |
| bias | startup | fast_cap_slow_hot | start_ratio 1, startup_branch_ua 0.3098, i_ref_ua 122.2 | startup met, startup_branch met |
| detector | detector_law | fast_cap_slow_hot | law_err_db 0.04604, read_4g_a_mv 39.21, read_10g_a_mv 39.32 | printed only |
| whole amplifier | stability | fast_cap_slow_hot | k_min 1.271, k_min_all_codes 1.261, mu_min 1.18, s11_max_above_band 0.9578 | rollett met, rollett_all_codes met |
| balun | balun | res_slow_cap_fast | s11_4g_db -11.85, s11_10g_db -6.748, s11_band_max_db -6.748 | printed only |
| lna_stage | gain | res_slow_cap_fast | s21_6g_db 14.15, av_db 17.07, gm_eff 0.1702 | function_tt met, function met |
| ncap_core | ncap_block | res_slow_cap_fast | ceff_10g_code0_ff 43.91, ceff_10g_code8_ff -14.31, ceff_10g_code15_ff -26.86, g_10g_code15_ms -1.76 | printed only |
| bias | startup | res_slow_cap_fast | start_ratio 1, startup_branch_ua 0.3047, i_ref_ua 83.31 | startup met, startup_branch met |
| detector | detector_law | res_slow_cap_fast | law_err_db 0.02673, read_4g_a_mv 56.47, read_10g_a_mv 56.41 | printed only |
| whole amplifier | stability | res_slow_cap_fast | k_min 1.149, k_min_all_codes 1.144, mu_min 1.245, s11_max_above_band 0.9598 | rollett met, rollett_all_codes met |
| balun | balun | res_fast_cap_slow | s11_4g_db -10.88, s11_10g_db -6.428, s11_band_max_db -6.428 | printed only |
| lna_stage | gain | res_fast_cap_slow | s21_6g_db 14.05, av_db 18.19, gm_eff 0.1975 | function_tt met, function met |
| ncap_core | ncap_block | res_fast_cap_slow | ceff_10g_code0_ff 51.93, ceff_10g_code8_ff -16.99, ceff_10g_code15_ff -32.13, g_10g_code15_ms -2.265 | printed only |
| bias | startup | res_fast_cap_slow | start_ratio 1, startup_branch_ua 0.3047, i_ref_ua 101.4 | startup met, startup_branch met |
| detector | detector_law | res_fast_cap_slow | law_err_db 0.03695, read_4g_a_mv 46.7, read_10g_a_mv 46.71 | printed only |
| whole amplifier | stability | res_fast_cap_slow | k_min 1.23, k_min_all_codes 1.222, mu_min 1.263, s11_max_above_band 0.952 | rollett met, rollett_all_codes met |

Every run ran and met its rows.
