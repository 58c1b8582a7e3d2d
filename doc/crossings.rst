Crossings
=========

Each block bench was run once with ``signoff sim tools/crossings.toml BENCH --corner CORNER``
(and ``--at low_range=R``) at the crossings of the specification's supply, temperature and
process ranges that the nominal corners leave out. This file is written by
``python3 tools/crossings.py``; a run that printed no figure shows ngspice's last message.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Range
     - Figures
   * - ss_cold_low
     - bias_start
     - 
     - ramp_end_us=1000, enable_edge_us=20, final_ua=0.81424, settle_us=0..1.4473
   * - ss_cold_low
     - mirror_ratio
     - 
     - branch_ua=1.2004, v_r_mv=334.2, ratio_error_pct=6.1284e-12
   * - ss_cold_low
     - rref_tc
     - 
     - r_m40=2.7842e+05, r_27=2.7742e+05, r_85=2.7762e+05, r_kohm_m40=278.42, r_kohm_27=277.42, r_kohm_85=277.62, tc_residual_pct=0.3591
   * - ss_cold_low
     - review_switch
     - 
     - share_at=9.256e-09, track_at=9.8006e-09, tau_share_ns=8.206, tau_track_ns=8.7506, lag_residue_pct=-0.0099009
   * - ss_cold_high
     - bias_start
     - 
     - ramp_end_us=1000, enable_edge_us=20, final_ua=0.88336, settle_us=0..1.2498
   * - ss_cold_high
     - mirror_ratio
     - 
     - branch_ua=1.202, v_r_mv=334.65, ratio_error_pct=-3.2629e-11
   * - ss_cold_high
     - rref_tc
     - 
     - r_m40=2.7842e+05, r_27=2.7742e+05, r_85=2.7762e+05, r_kohm_m40=278.42, r_kohm_27=277.42, r_kohm_85=277.62, tc_residual_pct=0.3591
   * - ss_cold_high
     - review_switch
     - 
     - share_at=4.8715e-09, track_at=5.0083e-09, tau_share_ns=3.8215, tau_track_ns=3.9583, lag_residue_pct=-0.002488
   * - ff_hot_low
     - bias_start
     - 
     - ramp_end_us=1000, enable_edge_us=20, final_ua=1.5437, settle_us=0..1.1036
   * - ff_hot_low
     - mirror_ratio
     - 
     - branch_ua=1.198, v_r_mv=267.53, ratio_error_pct=-5.1759e-11
   * - ff_hot_low
     - rref_tc
     - 
     - r_m40=2.2268e+05, r_27=2.2259e+05, r_85=2.2331e+05, r_kohm_m40=222.68, r_kohm_27=222.59, r_kohm_85=223.31, tc_residual_pct=0.32532
   * - ff_hot_low
     - review_switch
     - 
     - share_at=5.5235e-09, track_at=5.5285e-09, tau_share_ns=4.4735, tau_track_ns=4.4785, lag_residue_pct=-9.1436e-05
   * - ff_mos_wcs_passives
     - bias_start
     - 
     - ramp_end_us=1000, enable_edge_us=20, final_ua=1.1261, settle_us=0..1.1479
   * - ff_mos_wcs_passives
     - mirror_ratio
     - 
     - branch_ua=1.1993, v_r_mv=332.7, ratio_error_pct=-9.2482e-12
   * - ff_mos_wcs_passives
     - rref_tc
     - 
     - r_m40=2.7842e+05, r_27=2.7742e+05, r_85=2.7762e+05, r_kohm_m40=278.42, r_kohm_27=277.42, r_kohm_85=277.62, tc_residual_pct=0.3591
   * - ff_mos_wcs_passives
     - review_switch
     - 
     - share_at=5.0011e-09, track_at=4.9938e-09, tau_share_ns=3.951, tau_track_ns=3.9438, lag_residue_pct=0.00013273
   * - ss_mos_bcs_passives
     - bias_start
     - 
     - ramp_end_us=1000, enable_edge_us=20, final_ua=1.2939, settle_us=0..1.1589
   * - ss_mos_bcs_passives
     - mirror_ratio
     - 
     - branch_ua=1.2012, v_r_mv=267.38, ratio_error_pct=2.5624e-11
   * - ss_mos_bcs_passives
     - rref_tc
     - 
     - r_m40=2.2268e+05, r_27=2.2259e+05, r_85=2.2331e+05, r_kohm_m40=222.68, r_kohm_27=222.59, r_kohm_85=223.31, tc_residual_pct=0.32532
   * - ss_mos_bcs_passives
     - review_switch
     - 
     - share_at=5.4371e-09, track_at=5.6471e-09, tau_share_ns=4.3871, tau_track_ns=4.5971, lag_residue_pct=-0.0038171
   * - ss_cold_low
     - ota_op
     - high
     - vsd_input_mv=237.08, idd_ua=0.35426, gm_us=1.9933, gain_db=75.491
   * - ss_cold_low
     - ota_op
     - low
     - vsd_input_mv=441.94, idd_ua=0.018752, gm_us=0.10149, gain_db=75.731
   * - ss_cold_low
     - ota_range
     - high
     - balance_na=-1.109, out_max_v=1.032, out_min_v=0.078622, headroom_mv=302.03, footroom_mv=321.38
   * - ss_cold_low
     - ota_range
     - low
     - balance_na=-0.10695, out_max_v=1.0418, out_min_v=0.047749, headroom_mv=311.77, footroom_mv=352.25
   * - ss_cold_low
     - ota_assist
     - high
     - raise_ua=0.39843, lower_ua=0.25865, at_10mv_na=18.442
   * - ss_cold_low
     - ota_assist
     - low
     - raise_ua=0.070778, lower_ua=0.044199, at_10mv_na=2.4178
   * - ss_cold_low
     - phases_timing
     - high
     - sa_fall=1.2542e-06, ra_rise=1.264e-06, ra_fall=1.0016e-06, sa_rise=1.0122e-06, tk_fall=1.2514e-06, tk_rise=1.0113e-06, tf_fall=1.0016e-06, tf_rise=1.264e-06, iavg=-3.9883e-07, sb_max=0.0028316, rb_min=1.0731, share_b_max_v=0.0028316, reset_b_min_v=1.0731, gap_min_ns=9.695, gap_max_ns=12.546, track_lead_ns=2.76, idd_ua=0.39883
   * - ss_cold_low
     - phases_timing
     - low
     - sa_fall=1.0004e-05, ra_rise=1.0014e-05, ra_fall=8.0017e-06, sa_rise=8.0122e-06, tk_fall=1.0001e-05, tk_rise=8.0113e-06, tf_fall=8.0017e-06, tf_rise=1.0014e-05, iavg=-7.213e-08, sb_fall=1.0004e-05, rb_rise=1.0014e-05, rb_fall=8.0017e-06, sb_rise=8.0124e-06, gap_min_ns=9.87, gap_max_ns=10.649, track_lead_ns=2.77, idd_ua=0.07213
   * - ss_cold_low
     - vco_tune
     - high
     - edge_first=1.7171e-06..2.0427e-05, edge_last=2.1482e-06..3.5002e-05, f_khz_0=411.67, vctl_v_0=0, f_khz_1=429.86, vctl_v_1=0.4, f_khz_2=1067.7, vctl_v_2=0.5, f_khz_3=7795.7, vctl_v_3=0.6, f_khz_4=13513, vctl_v_4=0.7, f_khz_5=13916, vctl_v_5=0.73, f_floor_khz=411.67, f_min_khz=429.86, f_max_khz=13916, floor_ratio=0.20584, cover_low_ratio=0.21493, cover_high_ratio=6.9581, kv_max_per_v=19.881, kv_avg_per_v=10.537, edge_fall=5.0397e-06, edge_next=5.2338e-06, i_average=-1.3394e-06, vctl_nominal_v=0.53157, f_nominal_khz=2221.4, duty_pct=56.88, idd_ua=1.3395, vctl_leak_fa=0.99125 and 4 more
   * - ss_cold_low
     - vco_tune
     - low
     - edge_first=4.8388e-06..0.0001249, edge_last=8.1856e-06..0.00024302, f_khz_0=50.795, vctl_v_0=0, f_khz_1=53.095, vctl_v_1=0.4, f_khz_2=136.54, vctl_v_2=0.5, f_khz_3=1017.9, vctl_v_3=0.6, f_khz_4=1743.3, vctl_v_4=0.7, f_khz_5=1792.8, vctl_v_5=0.73, f_floor_khz=50.795, f_min_khz=53.095, f_max_khz=1792.8, floor_ratio=0.20318, cover_low_ratio=0.21238, cover_high_ratio=7.1711, kv_max_per_v=20.089, kv_avg_per_v=10.665, edge_fall=2.6241e-05, edge_next=2.7784e-05, i_average=-1.1115e-06, vctl_nominal_v=0.53011, f_nominal_khz=280.91, duty_pct=56.623, idd_ua=1.1115, vctl_leak_fa=0.95736 and 4 more
   * - ss_cold_low
     - review_duty
     - high
     - v_r=0.3341, v_unit=0.04593, period_ns=608.97, difference=-0.0039114..-0.0038623, reference=0.3342..0.3342, difference_mv=-3.8622, shift_pct=-0.014707
   * - ss_cold_low
     - review_duty
     - low
     - v_r=0.3341, v_unit=0.04593, period_ns=4871.7, difference=-0.0042218..-0.004118, reference=0.3342, difference_mv=-4.118, shift_pct=-0.031077
   * - ss_cold_low
     - leakage
     - high
     - vc_pa=-0.51928, vr_pa=-0.61138, hold1_c_pa=1.954, hold1_r_pa=1.9403, hold2_c_pa=1.9504, hold2_r_pa=1.9362, vctl_pa=-1086.6, zout_pa=0.046486, gm_us=3.4729, vc_pct=-4.3273e-05, vr_pct=5.0948e-05, vc_vr_pct=7.6751e-06, hold1_c_pct=0.00014803, hold1_r_pct=-0.00014699, hold2_c_pct=0.00056888, hold2_r_pct=-0.00056473, vctl_pct=-0.1043, zout_pct=4.4617e-06, total_pct=-0.10428
   * - ss_cold_low
     - leakage
     - low
     - vc_pa=0.2003, vr_pa=-0.61146, hold1_c_pa=0.83844, hold1_r_pa=0.83896, hold2_c_pa=0.83489, hold2_r_pa=0.83489, vctl_pa=-103.53, zout_pa=0.046176, gm_us=-1.5306, vc_pct=1.6692e-05, vr_pct=5.0955e-05, vc_vr_pct=6.7647e-05, hold1_c_pct=0.00050815, hold1_r_pct=-0.00050846, hold2_c_pct=0.0019481, hold2_r_pct=-0.0019481, vctl_pct=0.022546, zout_pct=-1.0056e-05, total_pct=0.022603
   * - ss_cold_high
     - ota_op
     - high
     - vsd_input_mv=267.15, idd_ua=0.35761, gm_us=2.2107, gain_db=76.501
   * - ss_cold_high
     - ota_op
     - low
     - vsd_input_mv=320.1, idd_ua=0.044852, gm_us=0.26145, gain_db=73.331
   * - ss_cold_high
     - ota_range
     - high
     - balance_na=-1.0563, out_max_v=1.2721, out_min_v=0.078663, headroom_mv=302.13, footroom_mv=321.34
   * - ss_cold_high
     - ota_range
     - low
     - balance_na=-0.097946, out_max_v=1.2819, out_min_v=0.047694, headroom_mv=311.91, footroom_mv=352.31
   * - ss_cold_high
     - ota_assist
     - high
     - raise_ua=0.4169, lower_ua=0.2679, at_10mv_na=18.821
   * - ss_cold_high
     - ota_assist
     - low
     - raise_ua=0.07359, lower_ua=0.045615, at_10mv_na=2.463
   * - ss_cold_high
     - phases_timing
     - high
     - sa_fall=1.2531e-06, ra_rise=1.26e-06, ra_fall=1.0012e-06, sa_rise=1.0087e-06, tk_fall=1.2511e-06, tk_rise=1.0081e-06, tf_fall=1.0012e-06, tf_rise=1.26e-06, iavg=-5.0692e-07, sb_max=0.0033865, rb_min=1.3116, share_b_max_v=0.0033865, reset_b_min_v=1.3116, gap_min_ns=6.87, gap_max_ns=8.912, track_lead_ns=2.042, idd_ua=0.50692
   * - ss_cold_high
     - phases_timing
     - low
     - sa_fall=1.0003e-05, ra_rise=1.001e-05, ra_fall=8.0013e-06, sa_rise=8.0087e-06, tk_fall=1.0001e-05, tk_rise=8.0081e-06, tf_fall=8.0013e-06, tf_rise=1.001e-05, iavg=-9.1186e-08, sb_fall=1.0003e-05, rb_rise=1.001e-05, rb_fall=8.0013e-06, sb_rise=8.0088e-06, gap_min_ns=6.92, gap_max_ns=7.5, track_lead_ns=2.04, idd_ua=0.091186
   * - ss_cold_high
     - vco_tune
     - high
     - edge_first=1.2424e-06..1.579e-05, edge_last=1.5458e-06..2.7901e-05, f_khz_0=495.4, vctl_v_0=0, f_khz_1=503.93, vctl_v_1=0.4, f_khz_2=554.08, vctl_v_2=0.5, f_khz_3=2378.2, vctl_v_3=0.6, f_khz_4=12227, vctl_v_4=0.7, f_khz_5=17947, vctl_v_5=0.8, f_khz_6=19182, vctl_v_6=0.9, f_khz_7=19777, vctl_v_7=0.97, f_floor_khz=495.4, f_min_khz=503.93, f_max_khz=19777, floor_ratio=0.2477, cover_low_ratio=0.25196, cover_high_ratio=9.8884, kv_max_per_v=16.373, kv_avg_per_v=6.4383, edge_fall=5.352e-06, edge_next=5.5858e-06, i_average=-2.7552e-06, vctl_nominal_v=0.58811 and 8 more
   * - ss_cold_high
     - vco_tune
     - low
     - edge_first=3.2556e-06..9.9132e-05, edge_last=5.513e-06..0.00019656, f_khz_0=61.585, vctl_v_0=0, f_khz_1=62.25, vctl_v_1=0.4, f_khz_2=68.681, vctl_v_2=0.5, f_khz_3=306.37, vctl_v_3=0.6, f_khz_4=1660, vctl_v_4=0.7, f_khz_5=2419.2, vctl_v_5=0.8, f_khz_6=2578.7, vctl_v_6=0.9, f_khz_7=2658, vctl_v_7=0.97, f_floor_khz=61.585, f_min_khz=62.25, f_max_khz=2658, floor_ratio=0.24634, cover_low_ratio=0.249, cover_high_ratio=10.632, kv_max_per_v=16.898, kv_avg_per_v=6.5863, edge_fall=3.0949e-05, edge_next=3.2821e-05, i_average=-2.4873e-06, vctl_nominal_v=0.5864 and 8 more
   * - ss_cold_high
     - review_duty
     - high
     - v_r=0.3341, v_unit=0.04593, period_ns=608.97, difference=-0.0037958..-0.0037238, reference=0.33465..0.33465, difference_mv=-3.7238, shift_pct=-0.0215
   * - ss_cold_high
     - review_duty
     - low
     - v_r=0.3341, v_unit=0.04593, period_ns=4871.7, difference=-0.0041367..-0.0039893, reference=0.33465, difference_mv=-3.9893, shift_pct=-0.044061
   * - ss_cold_high
     - leakage
     - high
     - vc_pa=-0.081435, vr_pa=-0.53528, hold1_c_pa=2.3785, hold1_r_pa=2.372, hold2_c_pa=2.3341, hold2_r_pa=2.327, vctl_pa=-1031.8, zout_pa=0.013054, gm_us=1.9996, vc_pct=-6.7862e-06, vr_pct=4.4607e-05, vc_vr_pct=3.782e-05, hold1_c_pct=0.00018019, hold1_r_pct=-0.0001797, hold2_c_pct=0.00068079, hold2_r_pct=-0.00067872, vctl_pct=-0.172, zout_pct=2.1761e-06, total_pct=-0.17195
   * - ss_cold_high
     - leakage
     - low
     - vc_pa=3.6593, vr_pa=-0.53516, hold1_c_pa=1.0143, hold1_r_pa=1.0077, hold2_c_pa=0.96989, hold2_r_pa=0.96279, vctl_pa=-94.368, zout_pa=0.012212, gm_us=0.25799, vc_pct=0.00030494, vr_pct=4.4597e-05, vc_vr_pct=0.00034954, hold1_c_pct=0.00061473, hold1_r_pct=-0.00061075, hold2_c_pct=0.0022631, hold2_r_pct=-0.0022465, vctl_pct=-0.12193, zout_pct=1.5779e-05, total_pct=-0.12154
   * - ff_hot_low
     - ota_op
     - high
     - vsd_input_mv=177.12, idd_ua=0.36036, gm_us=1.3031, gain_db=62.963
   * - ff_hot_low
     - ota_op
     - low
     - vsd_input_mv=245.85, idd_ua=0.052379, gm_us=0.1942, gain_db=56.526
   * - ff_hot_low
     - ota_range
     - high
     - balance_na=-0.46047, out_max_v=1.0009, out_min_v=0.12897, headroom_mv=270.88, footroom_mv=271.02
   * - ff_hot_low
     - ota_range
     - low
     - balance_na=-0.072943, out_max_v=1.0073, out_min_v=0.090284, headroom_mv=277.29, footroom_mv=309.72
   * - ff_hot_low
     - ota_assist
     - high
     - raise_ua=0.21973, lower_ua=0.16874, at_10mv_na=12.475
   * - ff_hot_low
     - ota_assist
     - low
     - raise_ua=0.031743, lower_ua=0.025169, at_10mv_na=1.8557
   * - ff_hot_low
     - phases_timing
     - high
     - sa_fall=1.2542e-06, ra_rise=1.2649e-06, ra_fall=1.0012e-06, sa_rise=1.0127e-06, tk_fall=1.2511e-06, tk_rise=1.0121e-06, tf_fall=1.0012e-06, tf_rise=1.2649e-06, iavg=-5.1449e-07, sb_max=0.0027304, rb_min=1.074, share_b_max_v=0.0027303, reset_b_min_v=1.074, gap_min_ns=10.679, gap_max_ns=13.828, track_lead_ns=3.149, idd_ua=0.5145
   * - ff_hot_low
     - phases_timing
     - low
     - sa_fall=1.0004e-05, ra_rise=1.0015e-05, ra_fall=8.0012e-06, sa_rise=8.0127e-06, tk_fall=1.0001e-05, tk_rise=8.0121e-06, tf_fall=8.0012e-06, tf_rise=1.0015e-05, iavg=-1.2075e-07, sb_fall=1.0004e-05, rb_rise=1.0015e-05, rb_fall=8.0013e-06, sb_rise=8.0128e-06, gap_min_ns=10.72, gap_max_ns=11.534, track_lead_ns=3.16, idd_ua=0.12075
   * - ff_hot_low
     - vco_tune
     - high
     - edge_first=2.103e-06..1.5348e-05, edge_last=2.7564e-06..3.1336e-05, f_khz_0=375.28, vctl_v_0=0, f_khz_1=673.29, vctl_v_1=0.4, f_khz_2=2595.8, vctl_v_2=0.5, f_khz_3=6754, vctl_v_3=0.6, f_khz_4=8918.2, vctl_v_4=0.7, f_khz_5=9182, vctl_v_5=0.73, f_floor_khz=375.28, f_min_khz=673.29, f_max_khz=9182, floor_ratio=0.18764, cover_low_ratio=0.33664, cover_high_ratio=4.591, kv_max_per_v=13.495, kv_avg_per_v=7.9177, edge_fall=4.9366e-06, edge_next=5.1493e-06, i_average=-2.0359e-06, vctl_nominal_v=0.48068, f_nominal_khz=1992, duty_pct=57.652, idd_ua=2.0359, vctl_leak_fa=13.954 and 4 more
   * - ff_hot_low
     - vco_tune
     - low
     - edge_first=6.0442e-06..3.7067e-05, edge_last=1.0806e-05..7.665e-05, f_khz_0=151.58, vctl_v_0=0, f_khz_1=189.09, vctl_v_1=0.4, f_khz_2=425.82, vctl_v_2=0.5, f_khz_3=953.39, vctl_v_3=0.6, f_khz_4=1227.1, vctl_v_4=0.7, f_khz_5=1260, vctl_v_5=0.73, f_floor_khz=151.58, f_min_khz=189.09, f_max_khz=1260, floor_ratio=0.60632, cover_low_ratio=0.75635, cover_high_ratio=5.0401, kv_max_per_v=8.1181, kv_avg_per_v=5.7475, edge_fall=2.495e-05, edge_next=2.679e-05, i_average=-1.6877e-06, vctl_nominal_v=0.4344, f_nominal_khz=230.72, duty_pct=57.554, idd_ua=1.6877, vctl_leak_fa=10.19 and 4 more
   * - ff_hot_low
     - review_duty
     - high
     - v_r=0.26798, v_unit=0.056078, period_ns=400.45, difference=-0.0019671..-0.001922, reference=0.2668..0.2668, difference_mv=-1.922, shift_pct=-0.01693
   * - ff_hot_low
     - review_duty
     - low
     - v_r=0.26798, v_unit=0.056078, period_ns=3203.6, difference=-0.0036056..-0.0034189, reference=0.26681..0.26681, difference_mv=-3.4189, shift_pct=-0.070004
   * - ff_hot_low
     - leakage
     - high
     - vc_pa=-3446.2, vr_pa=-3442.6, hold1_c_pa=17.449, hold1_r_pa=17.438, hold2_c_pa=17.12, hold2_r_pa=17.128, vctl_pa=-359.33, zout_pa=-57.944, gm_us=1.2889, vc_pct=-0.28718, vr_pct=0.28688, vc_vr_pct=-0.00029894, hold1_c_pct=0.0013219, hold1_r_pct=-0.0013211, hold2_c_pct=0.0049935, hold2_r_pct=-0.0049955, vctl_pct=-0.09293, zout_pct=-0.014985, total_pct=-0.10822
   * - ff_hot_low
     - leakage
     - low
     - vc_pa=-3486.5, vr_pa=-3442.6, hold1_c_pa=2.1127, hold1_r_pa=2.0693, hold2_c_pa=1.6662, hold2_r_pa=1.7586, vctl_pa=-16.571, zout_pa=-46.007, gm_us=0.19052, vc_pct=-0.29054, vr_pct=0.28688, vc_vr_pct=-0.0036622, hold1_c_pct=0.0012804, hold1_r_pct=-0.0012541, hold2_c_pct=0.0038878, hold2_r_pct=-0.0041034, vctl_pct=-0.028993, zout_pct=-0.080495, total_pct=-0.11334
   * - ff_mos_wcs_passives
     - ota_op
     - high
     - vsd_input_mv=218.59, idd_ua=0.35819, gm_us=1.538, gain_db=64.344
   * - ff_mos_wcs_passives
     - ota_op
     - low
     - vsd_input_mv=279.69, idd_ua=0.045052, gm_us=0.19871, gain_db=62.072
   * - ff_mos_wcs_passives
     - ota_range
     - high
     - balance_na=-0.59839, out_max_v=1.1355, out_min_v=0.10311, headroom_mv=285.54, footroom_mv=296.89
   * - ff_mos_wcs_passives
     - ota_range
     - low
     - balance_na=-0.082886, out_max_v=1.1442, out_min_v=0.067877, headroom_mv=294.18, footroom_mv=332.12
   * - ff_mos_wcs_passives
     - ota_assist
     - high
     - raise_ua=0.22282, lower_ua=0.1706, at_10mv_na=14.584
   * - ff_mos_wcs_passives
     - ota_assist
     - low
     - raise_ua=0.025113, lower_ua=0.020369, at_10mv_na=1.8751
   * - ff_mos_wcs_passives
     - phases_timing
     - high
     - sa_fall=1.2533e-06, ra_rise=1.2614e-06, ra_fall=1.0011e-06, sa_rise=1.0098e-06, tk_fall=1.251e-06, tk_rise=1.0093e-06, tf_fall=1.0011e-06, tf_rise=1.2614e-06, iavg=-5.3786e-07, sb_max=0.0033127, rb_min=1.1932, share_b_max_v=0.0033127, reset_b_min_v=1.1932, gap_min_ns=8.018, gap_max_ns=10.351, track_lead_ns=2.333, idd_ua=0.53786
   * - ff_mos_wcs_passives
     - phases_timing
     - low
     - sa_fall=1.0003e-05, ra_rise=1.0011e-05, ra_fall=8.0011e-06, sa_rise=8.0098e-06, tk_fall=1.0001e-05, tk_rise=8.0092e-06, tf_fall=8.0011e-06, tf_rise=1.0011e-05, iavg=-1.0293e-07, sb_fall=1.0003e-05, rb_rise=1.0011e-05, rb_fall=8.0012e-06, sb_rise=8.0098e-06, gap_min_ns=8.05, gap_max_ns=8.683, track_lead_ns=2.34, idd_ua=0.10293
   * - ff_mos_wcs_passives
     - vco_tune
     - high
     - edge_first=1.4914e-06..1.0984e-05, edge_last=1.922e-06..2.0538e-05, f_khz_0=628.04, vctl_v_0=0, f_khz_1=693.23, vctl_v_1=0.4, f_khz_2=1518.2, vctl_v_2=0.5, f_khz_3=6319.6, vctl_v_3=0.6, f_khz_4=11931, vctl_v_4=0.7, f_khz_5=13611, vctl_v_5=0.8, f_khz_6=13935, vctl_v_6=0.85, f_floor_khz=628.04, f_min_khz=693.23, f_max_khz=13935, floor_ratio=0.31402, cover_low_ratio=0.34662, cover_high_ratio=6.9677, kv_max_per_v=14.261, kv_avg_per_v=6.6685, edge_fall=4.5305e-06, edge_next=4.7363e-06, i_average=-2.804e-06, vctl_nominal_v=0.51933, f_nominal_khz=2034.8, duty_pct=58.135 and 6 more
   * - ff_mos_wcs_passives
     - vco_tune
     - low
     - edge_first=4.0324e-06..6.8951e-05, edge_last=7.2136e-06..0.00013946, f_khz_0=85.095, vctl_v_0=0, f_khz_1=93.05, vctl_v_1=0.4, f_khz_2=197.07, vctl_v_2=0.5, f_khz_3=846.34, vctl_v_3=0.6, f_khz_4=1615.4, vctl_v_4=0.7, f_khz_5=1842.2, vctl_v_5=0.8, f_khz_6=1886.1, vctl_v_6=0.85, f_floor_khz=85.095, f_min_khz=93.05, f_max_khz=1886.1, floor_ratio=0.34038, cover_low_ratio=0.3722, cover_high_ratio=7.5443, kv_max_per_v=14.574, kv_avg_per_v=6.6869, edge_fall=2.5193e-05, edge_next=2.687e-05, i_average=-2.424e-06, vctl_nominal_v=0.51632, f_nominal_khz=252.63, duty_pct=57.633 and 6 more
   * - ff_mos_wcs_passives
     - review_duty
     - high
     - v_r=0.33291, v_unit=0.045919, period_ns=606.93, difference=-0.0037566..-0.0036889, reference=0.33262..0.33262, difference_mv=-3.6889, shift_pct=-0.020332
   * - ff_mos_wcs_passives
     - review_duty
     - low
     - v_r=0.33291, v_unit=0.045919, period_ns=4855.4, difference=-0.0041143..-0.0039695, reference=0.33262..0.33262, difference_mv=-3.9695, shift_pct=-0.043557
   * - ff_mos_wcs_passives
     - leakage
     - high
     - vc_pa=-310.48, vr_pa=-314.68, hold1_c_pa=18.105, hold1_r_pa=18.098, hold2_c_pa=17.671, hold2_r_pa=17.668, vctl_pa=-545.34, zout_pa=-7.5326, gm_us=1.5178, vc_pct=-0.025873, vr_pct=0.026224, vc_vr_pct=0.00035048, hold1_c_pct=0.0013716, hold1_r_pct=-0.0013711, hold2_c_pct=0.0051541, hold2_r_pct=-0.0051531, vctl_pct=-0.11977, zout_pct=-0.0016543, total_pct=-0.12107
   * - ff_mos_wcs_passives
     - leakage
     - low
     - vc_pa=-274.59, vr_pa=-314.68, hold1_c_pa=6.2813, hold1_r_pa=6.275, hold2_c_pa=5.8442, hold2_r_pa=5.8442, vctl_pa=-68.998, zout_pa=-7.5416, gm_us=-0.12914, vc_pct=-0.022883, vr_pct=0.026224, vc_vr_pct=0.0033407, hold1_c_pct=0.0038069, hold1_r_pct=-0.003803, hold2_c_pct=0.013636, hold2_r_pct=-0.013636, vctl_pct=0.17809, zout_pct=0.019466, total_pct=0.20091
   * - ss_mos_bcs_passives
     - ota_op
     - high
     - vsd_input_mv=227.94, idd_ua=0.35764, gm_us=1.5984, gain_db=73.631
   * - ss_mos_bcs_passives
     - ota_op
     - low
     - vsd_input_mv=291.68, idd_ua=0.044993, gm_us=0.20388, gain_db=72.049
   * - ss_mos_bcs_passives
     - ota_range
     - high
     - balance_na=-0.68882, out_max_v=1.1361, out_min_v=0.10481, headroom_mv=286.08, footroom_mv=295.19
   * - ss_mos_bcs_passives
     - ota_range
     - low
     - balance_na=-0.071709, out_max_v=1.1463, out_min_v=0.065629, headroom_mv=296.34, footroom_mv=334.37
   * - ss_mos_bcs_passives
     - ota_assist
     - high
     - raise_ua=0.39265, lower_ua=0.25476, at_10mv_na=14.957
   * - ss_mos_bcs_passives
     - ota_assist
     - low
     - raise_ua=0.067006, lower_ua=0.042326, at_10mv_na=1.9433
   * - ss_mos_bcs_passives
     - phases_timing
     - high
     - sa_fall=1.2541e-06, ra_rise=1.2644e-06, ra_fall=1.0014e-06, sa_rise=1.0125e-06, tk_fall=1.2512e-06, tk_rise=1.0117e-06, tf_fall=1.0014e-06, tf_rise=1.2644e-06, iavg=-4.5724e-07, sb_max=0.0028695, rb_min=1.1925, share_b_max_v=0.0028695, reset_b_min_v=1.1925, gap_min_ns=10.234, gap_max_ns=13.145, track_lead_ns=2.911, idd_ua=0.45724
   * - ss_mos_bcs_passives
     - phases_timing
     - low
     - sa_fall=1.0004e-05, ra_rise=1.0014e-05, ra_fall=8.0014e-06, sa_rise=8.0125e-06, tk_fall=1.0001e-05, tk_rise=8.0117e-06, tf_fall=8.0014e-06, tf_rise=1.0014e-05, iavg=-8.231e-08, sb_fall=1.0004e-05, rb_rise=1.0014e-05, rb_fall=8.0015e-06, sb_rise=8.0126e-06, gap_min_ns=10.3, gap_max_ns=11.143, track_lead_ns=2.92, idd_ua=0.08231
   * - ss_mos_bcs_passives
     - vco_tune
     - high
     - the measure edge_last found nothing, and other figures rest on it; see build/crossings/vco_tune_ss_mos_bcs_passives_0/spec/vco_tune/ss_mos_bcs_passives_low_range_0.0/run.log
   * - ss_mos_bcs_passives
     - vco_tune
     - low
     - edge_first=4.857e-06..0.00013547, edge_last=8.3424e-06..0.00027462, f_khz_0=43.116, vctl_v_0=0, f_khz_1=46.316, vctl_v_1=0.4, f_khz_2=105.01, vctl_v_2=0.5, f_khz_3=662.49, vctl_v_3=0.6, f_khz_4=1457.2, vctl_v_4=0.7, f_khz_5=1673.4, vctl_v_5=0.8, f_khz_6=1721.5, vctl_v_6=0.85, f_floor_khz=43.116, f_min_khz=46.316, f_max_khz=1721.5, floor_ratio=0.17247, cover_low_ratio=0.18526, cover_high_ratio=6.8858, kv_max_per_v=18.42, kv_avg_per_v=8.0343, edge_fall=2.6289e-05, edge_next=2.7896e-05, i_average=-1.5402e-06, vctl_nominal_v=0.54709, f_nominal_khz=263.51, duty_pct=57.636 and 6 more
   * - ss_mos_bcs_passives
     - review_duty
     - high
     - v_r=0.26711, v_unit=0.056091, period_ns=399.06, difference=-0.0020521..-0.0019813, reference=0.26738..0.26738, difference_mv=-1.9813, shift_pct=-0.026506
   * - ss_mos_bcs_passives
     - review_duty
     - low
     - v_r=0.26711, v_unit=0.056091, period_ns=3192.5, difference=-0.0036752..-0.0034341, reference=0.26738, difference_mv=-3.4341, shift_pct=-0.090164
   * - ss_mos_bcs_passives
     - leakage
     - high
     - vc_pa=-2.0742, vr_pa=-2.3731, hold1_c_pa=2.506, hold1_r_pa=2.4999, hold2_c_pa=2.4691, hold2_r_pa=2.462, vctl_pa=-668.42, zout_pa=0.12966, gm_us=1.5642, vc_pct=-0.00017285, vr_pct=0.00019776, vc_vr_pct=2.4901e-05, hold1_c_pct=0.00018985, hold1_r_pct=-0.00018939, hold2_c_pct=0.00072017, hold2_r_pct=-0.00071809, vctl_pct=-0.14244, zout_pct=2.7629e-05, total_pct=-0.14238
   * - ss_mos_bcs_passives
     - leakage
     - low
     - vc_pa=0.34907, vr_pa=-2.3737, hold1_c_pa=1.0241, hold1_r_pa=1.0184, hold2_c_pa=0.99476, hold2_r_pa=0.98765, vctl_pa=-68.788, zout_pa=0.13137, gm_us=0.20149, vc_pct=2.9089e-05, vr_pct=0.00019781, vc_vr_pct=0.0002269, hold1_c_pct=0.00062065, hold1_r_pct=-0.00061721, hold2_c_pct=0.0023211, hold2_r_pct=-0.0023045, vctl_pct=-0.1138, zout_pct=0.00021732, total_pct=-0.11333
