# Crossings

Written by `design/record.py crossings` at commit 26dd0e0 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

Each block's shortest bench at the crossings that the specification's ranges allow: slow and hot (ss, 1.0 V, 85 C, passives wcs), fast and cold (ff, 1.32 V, -40 C, bcs), fast at 1.0 V (ff, 85 C, bcs), and passives against transistors (tt with wcs and with bcs, ss at 1.0 V and -40 C with bcs, ff at 1.32 V and 85 C with wcs). The core is the extracted one except in tia_op, whose device probes need the schematic.

## tia_ac at slow_hot

    signoff sim design/design.toml tia_ac --corner slow_hot --samples 0 --out build/record/tia_ac.slow_hot
    tia_ac slow_hot: dark_code=32, vf_v=0.21138, out_minus_in_v=-0.00024298, zt100k=14820, zt_dbohm=83.417, bw_mhz=16.416
    row transimpedance, met on the schematic: 83.4171 dBohm (at least 80) at slow_hot
    row bandwidth, met on the schematic: 16.4157 MHz (at least 10) at slow_hot
    row bandwidth_stretch, missed on the schematic: 16.4157 MHz (at least 20) at slow_hot

## tia_loop at slow_hot

    signoff sim design/design.toml tia_loop --corner slow_hot --samples 0 --out build/record/tia_loop.slow_hot
    tia_loop slow_hot cpd=0.5p: dark_code=32, t_dc_db=20.424, fc_mhz=13.058, pm_deg=69.336
    tia_loop slow_hot cpd=1p: dark_code=32, t_dc_db=20.424, fc_mhz=11.813, pm_deg=70.189
    tia_loop slow_hot cpd=2p: dark_code=32, t_dc_db=20.423, fc_mhz=9.948, pm_deg=72.059
    tia_loop slow_hot cpd=3p: dark_code=32, t_dc_db=20.422, fc_mhz=8.6052, pm_deg=73.877
    row phase_margin, met on the schematic: 69.3356 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 69.336 to 73.877

## replica_loop at slow_hot

    signoff sim design/design.toml replica_loop --corner slow_hot --samples 0 --out build/record/replica_loop.slow_hot
    replica_loop slow_hot: dark_code=32, t_dc_db=23.75, fc_mhz=6.5251, pm_deg=60.954
    row replica_phase_margin, met on the schematic: 60.9542 deg (at least 45) at slow_hot

## tia_noise at slow_hot

    signoff sim design/design.toml tia_noise --corner slow_hot --samples 0 --out build/record/tia_noise.slow_hot
    tia_noise slow_hot: dark_code=32, in_pa=2.0136, contrib_rss_pa=2.0136, contrib_1_pa=1.1365, contrib_2_pa=0.85259, contrib_3_pa=0.47449, contrib_4_pa=0.40581, contrib_5_pa=0.37804
    row noise, met on the schematic: 2.01364 pA/rtHz (at most 5) at slow_hot
    row noise_stretch, met on the schematic: 2.01364 pA/rtHz (at most 3) at slow_hot

## tia_fwd at slow_hot

    signoff sim design/design.toml tia_fwd --corner slow_hot --samples 0 --out build/record/tia_fwd.slow_hot
    tia_fwd slow_hot: dark_code=32, out_fs_v=0.3241, zt_fs_kohm=15.476, zt_top_kohm=14.725, vfwd_rest_v=0.22878, vfwd_v=0.22962
    tia_fwd slow_hot temp=85: dark_code=32, out_fs_v=0.3241, zt_fs_kohm=15.476, zt_top_kohm=14.725, vfwd_rest_v=0.22878, vfwd_v=0.22962
    tia_fwd slow_hot vdd=1.0: dark_code=32, out_fs_v=0.3241, zt_fs_kohm=15.476, zt_top_kohm=14.725, vfwd_rest_v=0.22878, vfwd_v=0.22962
    row forward_bias, met on the schematic: 0.229623 V (at most 0.35) at slow_hot
    row full_scale_slow_hot, met on the schematic: 14.7247 kohm (at least 10) at slow_hot temp=85
    row full_scale_fast_low, met on the schematic: 14.7247 kohm (at least 10) at slow_hot vdd=1.0

## tia_op at slow_hot

    signoff sim design/design.toml tia_op --corner slow_hot --samples 0 --out build/record/tia_op.slow_hot --schematic
    tia_op slow_hot: dark_code=32, ma_id_ua=269.42, ma_gm_ms=4.9069, ma_gmb_ms=0.97613, mb_gm_ms=5.0399, mb_gmb_ms=1.1142, mb_vsd_v=0.1712, load_margin_fs_mv=-109.7

## dac at slow_hot

    signoff sim design/design.toml dac --corner slow_hot --samples 0 --out build/record/dac.slow_hot
    dac slow_hot: isink_code0_ua=-2.5744, isink_code63_ua=8.3365, isink_lsb_na=173.58, isink_code32_ua=2.9717
    row dac_low, met on the schematic: -2.574431 uA (at most -2) at slow_hot
    row dac_high, met on the schematic: 8.33651 uA (at least 6) at slow_hot

## comparator at slow_hot

    signoff sim design/design.toml comparator --corner slow_hot --samples 0 --out build/record/comparator.slow_hot
    comparator slow_hot: wrong=0, err_mv=0.092084, t_dec_ns=7.4821, kick_mv=1.3721, idd_ua=2.5185, idd_idle_ua=0.00092209, cin_ff=272.82
    row comparator_decision, met on the schematic: 7.48215 ns (at most 10) at slow_hot
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_hot
    row comparator_input_error, met on the schematic: 0.0920843 mV (at most 2) at slow_hot

## startup at slow_hot

    signoff sim design/design.toml startup --corner slow_hot --samples 0 --out build/record/startup.slow_hot
    startup slow_hot: final_out_v=0.70356, final_ref_v=0.78896, final_vbp_v=0.6012, final_vbn_v=0.27993, settle_us=1.9495
    row startup, met on the schematic: 1.94947 us (at most 10) at slow_hot

## tia_ac at fast_cold

    signoff sim design/design.toml tia_ac --corner fast_cold --samples 0 --out build/record/tia_ac.fast_cold
    tia_ac fast_cold: dark_code=26, vf_v=0.16735, out_minus_in_v=0.0024143, zt100k=11425, zt_dbohm=81.157, bw_mhz=18.672
    row transimpedance, met on the schematic: 81.157 dBohm (at least 80) at fast_cold
    row bandwidth, met on the schematic: 18.6725 MHz (at least 10) at fast_cold
    row bandwidth_stretch, missed on the schematic: 18.6725 MHz (at least 20) at fast_cold

## tia_loop at fast_cold

    signoff sim design/design.toml tia_loop --corner fast_cold --samples 0 --out build/record/tia_loop.fast_cold
    tia_loop fast_cold cpd=0.5p: dark_code=26, t_dc_db=17.719, fc_mhz=15.969, pm_deg=74.93
    tia_loop fast_cold cpd=1p: dark_code=26, t_dc_db=17.718, fc_mhz=14.111, pm_deg=76.37
    tia_loop fast_cold cpd=2p: dark_code=26, t_dc_db=17.718, fc_mhz=11.455, pm_deg=78.99
    tia_loop fast_cold cpd=3p: dark_code=26, t_dc_db=17.717, fc_mhz=9.6408, pm_deg=81.177
    row phase_margin, met on the schematic: 74.93 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 74.93 to 81.177

## replica_loop at fast_cold

    signoff sim design/design.toml replica_loop --corner fast_cold --samples 0 --out build/record/replica_loop.fast_cold
    replica_loop fast_cold: dark_code=26, t_dc_db=20.424, fc_mhz=8.3769, pm_deg=64.394
    row replica_phase_margin, met on the schematic: 64.3937 deg (at least 45) at fast_cold

## tia_noise at fast_cold

    signoff sim design/design.toml tia_noise --corner fast_cold --samples 0 --out build/record/tia_noise.fast_cold
    tia_noise fast_cold: dark_code=26, in_pa=1.9945, contrib_rss_pa=1.9945, contrib_1_pa=1.028, contrib_2_pa=0.69248, contrib_3_pa=0.5098, contrib_4_pa=0.49224, contrib_5_pa=0.47824
    row noise, met on the schematic: 1.99447 pA/rtHz (at most 5) at fast_cold
    row noise_stretch, met on the schematic: 1.99447 pA/rtHz (at most 3) at fast_cold

## tia_fwd at fast_cold

    signoff sim design/design.toml tia_fwd --corner fast_cold --samples 0 --out build/record/tia_fwd.fast_cold
    tia_fwd fast_cold: dark_code=26, out_fs_v=0.78861, zt_fs_kohm=12.215, zt_top_kohm=12.336, vfwd_rest_v=0.18068, vfwd_v=0.18117
    tia_fwd fast_cold temp=85: dark_code=28, out_fs_v=0.7633, zt_fs_kohm=12.365, zt_top_kohm=12.475, vfwd_rest_v=0.19926, vfwd_v=0.19993
    tia_fwd fast_cold vdd=1.0: dark_code=30, out_fs_v=0.47095, zt_fs_kohm=12.184, zt_top_kohm=12.295, vfwd_rest_v=0.17941, vfwd_v=0.17988
    row forward_bias, met on the schematic: 0.181166 V (at most 0.35) at fast_cold
    row full_scale_slow_hot, met on the schematic: 12.4749 kohm (at least 10) at fast_cold temp=85
    row full_scale_fast_low, met on the schematic: 12.2948 kohm (at least 10) at fast_cold vdd=1.0

## tia_op at fast_cold

    signoff sim design/design.toml tia_op --corner fast_cold --samples 0 --out build/record/tia_op.fast_cold --schematic
    tia_op fast_cold: dark_code=26, ma_id_ua=264.28, ma_gm_ms=5.5335, ma_gmb_ms=1.0258, mb_gm_ms=6.8008, mb_gmb_ms=1.3029, mb_vsd_v=0.14288, load_margin_fs_mv=145.03

## dac at fast_cold

    signoff sim design/design.toml dac --corner fast_cold --samples 0 --out build/record/dac.fast_cold
    dac fast_cold: isink_code0_ua=-2.5402, isink_code63_ua=11.248, isink_lsb_na=219.25, isink_code32_ua=4.465
    row dac_low, met on the schematic: -2.540207 uA (at most -2) at fast_cold
    row dac_high, met on the schematic: 11.24833 uA (at least 6) at fast_cold

## comparator at fast_cold

    signoff sim design/design.toml comparator --corner fast_cold --samples 0 --out build/record/comparator.fast_cold
    comparator fast_cold: wrong=0, err_mv=0.025861, t_dec_ns=2.5783, kick_mv=2.0167, idd_ua=3.7548, idd_idle_ua=0.0017522, cin_ff=230.74
    row comparator_decision, met on the schematic: 2.57827 ns (at most 10) at fast_cold
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_cold
    row comparator_input_error, met on the schematic: 0.0258607 mV (at most 2) at fast_cold

## startup at fast_cold

    signoff sim design/design.toml startup --corner fast_cold --samples 0 --out build/record/startup.fast_cold
    startup fast_cold: final_out_v=1.0898, final_ref_v=1.1558, final_vbp_v=0.94098, final_vbn_v=0.26835, settle_us=1.0436
    row startup, met on the schematic: 1.04364 us (at most 10) at fast_cold

## tia_ac at fast_low

    signoff sim design/design.toml tia_ac --corner fast_low --samples 0 --out build/record/tia_ac.fast_low
    tia_ac fast_low: dark_code=31, vf_v=0.18529, out_minus_in_v=0.0016339, zt100k=11501, zt_dbohm=81.215, bw_mhz=16.381
    row transimpedance, met on the schematic: 81.2149 dBohm (at least 80) at fast_low
    row bandwidth, met on the schematic: 16.3812 MHz (at least 10) at fast_low
    row bandwidth_stretch, missed on the schematic: 16.3812 MHz (at least 20) at fast_low

## tia_loop at fast_low

    signoff sim design/design.toml tia_loop --corner fast_low --samples 0 --out build/record/tia_loop.fast_low
    tia_loop fast_low cpd=0.5p: dark_code=31, t_dc_db=16.876, fc_mhz=13.741, pm_deg=77.229
    tia_loop fast_low cpd=1p: dark_code=31, t_dc_db=16.876, fc_mhz=12.272, pm_deg=78.503
    tia_loop fast_low cpd=2p: dark_code=31, t_dc_db=16.875, fc_mhz=10.114, pm_deg=80.825
    tia_loop fast_low cpd=3p: dark_code=31, t_dc_db=16.875, fc_mhz=8.5986, pm_deg=82.784
    row phase_margin, met on the schematic: 77.229 deg (at least 45) at fast_low cpd=0.5p; 4 values from 77.229 to 82.784

## replica_loop at fast_low

    signoff sim design/design.toml replica_loop --corner fast_low --samples 0 --out build/record/replica_loop.fast_low
    replica_loop fast_low: dark_code=31, t_dc_db=19.096, fc_mhz=7.6382, pm_deg=67.951
    row replica_phase_margin, met on the schematic: 67.9513 deg (at least 45) at fast_low

## tia_noise at fast_low

    signoff sim design/design.toml tia_noise --corner fast_low --samples 0 --out build/record/tia_noise.fast_low
    tia_noise fast_low: dark_code=31, in_pa=2.2122, contrib_rss_pa=2.2122, contrib_1_pa=1.2692, contrib_2_pa=0.70732, contrib_3_pa=0.67981, contrib_4_pa=0.55604, contrib_5_pa=0.47247
    row noise, met on the schematic: 2.21221 pA/rtHz (at most 5) at fast_low
    row noise_stretch, met on the schematic: 2.21221 pA/rtHz (at most 3) at fast_low

## tia_fwd at fast_low

    signoff sim design/design.toml tia_fwd --corner fast_low --samples 0 --out build/record/tia_fwd.fast_low
    tia_fwd fast_low: dark_code=31, out_fs_v=0.44701, zt_fs_kohm=12.311, zt_top_kohm=12.368, vfwd_rest_v=0.19653, vfwd_v=0.19726
    tia_fwd fast_low temp=85: dark_code=31, out_fs_v=0.44701, zt_fs_kohm=12.311, zt_top_kohm=12.368, vfwd_rest_v=0.19653, vfwd_v=0.19726
    tia_fwd fast_low vdd=1.0: dark_code=31, out_fs_v=0.44701, zt_fs_kohm=12.311, zt_top_kohm=12.368, vfwd_rest_v=0.19653, vfwd_v=0.19726
    row forward_bias, met on the schematic: 0.197265 V (at most 0.35) at fast_low
    row full_scale_slow_hot, met on the schematic: 12.368 kohm (at least 10) at fast_low temp=85
    row full_scale_fast_low, met on the schematic: 12.368 kohm (at least 10) at fast_low vdd=1.0

## tia_op at fast_low

    signoff sim design/design.toml tia_op --corner fast_low --samples 0 --out build/record/tia_op.fast_low --schematic
    tia_op fast_low: dark_code=33, ma_id_ua=281.86, ma_gm_ms=4.2134, ma_gmb_ms=0.92655, mb_gm_ms=5.1914, mb_gmb_ms=1.1884, mb_vsd_v=0.16004, load_margin_fs_mv=-33.043

## dac at fast_low

    signoff sim design/design.toml dac --corner fast_low --samples 0 --out build/record/dac.fast_low
    dac fast_low: isink_code0_ua=-2.7062, isink_code63_ua=9.0716, isink_lsb_na=187.41, isink_code32_ua=3.2775
    row dac_low, met on the schematic: -2.70622 uA (at most -2) at fast_low
    row dac_high, met on the schematic: 9.071589 uA (at least 6) at fast_low

## comparator at fast_low

    signoff sim design/design.toml comparator --corner fast_low --samples 0 --out build/record/comparator.fast_low
    comparator fast_low: wrong=0, err_mv=0.033945, t_dec_ns=5.0763, kick_mv=1.3672, idd_ua=2.8946, idd_idle_ua=0.037044, cin_ff=231.19
    row comparator_decision, met on the schematic: 5.07629 ns (at most 10) at fast_low
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_low
    row comparator_input_error, met on the schematic: 0.0339446 mV (at most 2) at fast_low

## startup at fast_low

    signoff sim design/design.toml startup --corner fast_low --samples 0 --out build/record/startup.fast_low
    startup fast_low: final_out_v=0.75039, final_ref_v=0.81842, final_vbp_v=0.71551, final_vbn_v=0.20316, settle_us=1.1433
    row startup, met on the schematic: 1.14327 us (at most 10) at fast_low

## tia_ac at typ_pass_wcs

    signoff sim design/design.toml tia_ac --corner typ_pass_wcs --samples 0 --out build/record/tia_ac.typ_pass_wcs
    tia_ac typ_pass_wcs: dark_code=28, vf_v=0.20773, out_minus_in_v=-0.00080326, zt100k=14705, zt_dbohm=83.349, bw_mhz=17.773
    row transimpedance, met on the schematic: 83.3493 dBohm (at least 80) at typ_pass_wcs
    row bandwidth, met on the schematic: 17.7732 MHz (at least 10) at typ_pass_wcs
    row bandwidth_stretch, missed on the schematic: 17.7732 MHz (at least 20) at typ_pass_wcs

## tia_loop at typ_pass_wcs

    signoff sim design/design.toml tia_loop --corner typ_pass_wcs --samples 0 --out build/record/tia_loop.typ_pass_wcs
    tia_loop typ_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=20.464, fc_mhz=14.442, pm_deg=68.587
    tia_loop typ_pass_wcs cpd=1p: dark_code=28, t_dc_db=20.463, fc_mhz=12.949, pm_deg=69.615
    tia_loop typ_pass_wcs cpd=2p: dark_code=28, t_dc_db=20.463, fc_mhz=10.763, pm_deg=71.783
    tia_loop typ_pass_wcs cpd=3p: dark_code=28, t_dc_db=20.462, fc_mhz=9.2237, pm_deg=73.824
    row phase_margin, met on the schematic: 68.5874 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 68.587 to 73.824

## replica_loop at typ_pass_wcs

    signoff sim design/design.toml replica_loop --corner typ_pass_wcs --samples 0 --out build/record/replica_loop.typ_pass_wcs
    replica_loop typ_pass_wcs: dark_code=28, t_dc_db=23.489, fc_mhz=6.921, pm_deg=60.908
    row replica_phase_margin, met on the schematic: 60.9078 deg (at least 45) at typ_pass_wcs

## tia_noise at typ_pass_wcs

    signoff sim design/design.toml tia_noise --corner typ_pass_wcs --samples 0 --out build/record/tia_noise.typ_pass_wcs
    tia_noise typ_pass_wcs: dark_code=28, in_pa=1.8947, contrib_rss_pa=1.8947, contrib_1_pa=1.0419, contrib_2_pa=0.67763, contrib_3_pa=0.44457, contrib_4_pa=0.43606, contrib_5_pa=0.40678
    row noise, met on the schematic: 1.89469 pA/rtHz (at most 5) at typ_pass_wcs
    row noise_stretch, met on the schematic: 1.89469 pA/rtHz (at most 3) at typ_pass_wcs

## tia_fwd at typ_pass_wcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_wcs --samples 0 --out build/record/tia_fwd.typ_pass_wcs
    tia_fwd typ_pass_wcs: dark_code=28, out_fs_v=0.5287, zt_fs_kohm=15.426, zt_top_kohm=15.477, vfwd_rest_v=0.22518, vfwd_v=0.2259
    tia_fwd typ_pass_wcs temp=85: dark_code=29, out_fs_v=0.51296, zt_fs_kohm=15.568, zt_top_kohm=15.607, vfwd_rest_v=0.23641, vfwd_v=0.23722
    tia_fwd typ_pass_wcs vdd=1.0: dark_code=31, out_fs_v=0.33317, zt_fs_kohm=15.376, zt_top_kohm=15.275, vfwd_rest_v=0.22343, vfwd_v=0.22415
    row forward_bias, met on the schematic: 0.225902 V (at most 0.35) at typ_pass_wcs
    row full_scale_slow_hot, met on the schematic: 15.6069 kohm (at least 10) at typ_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 15.2753 kohm (at least 10) at typ_pass_wcs vdd=1.0

## tia_op at typ_pass_wcs

    signoff sim design/design.toml tia_op --corner typ_pass_wcs --samples 0 --out build/record/tia_op.typ_pass_wcs --schematic
    tia_op typ_pass_wcs: dark_code=29, ma_id_ua=267.81, ma_gm_ms=5.0739, ma_gmb_ms=0.98677, mb_gm_ms=5.7701, mb_gmb_ms=1.2036, mb_vsd_v=0.17698, load_margin_fs_mv=123.85

## dac at typ_pass_wcs

    signoff sim design/design.toml dac --corner typ_pass_wcs --samples 0 --out build/record/dac.typ_pass_wcs
    dac typ_pass_wcs: isink_code0_ua=-2.5632, isink_code63_ua=9.8091, isink_lsb_na=196.71, isink_code32_ua=3.7231
    row dac_low, met on the schematic: -2.563237 uA (at most -2) at typ_pass_wcs
    row dac_high, met on the schematic: 9.80914 uA (at least 6) at typ_pass_wcs

## comparator at typ_pass_wcs

    signoff sim design/design.toml comparator --corner typ_pass_wcs --samples 0 --out build/record/comparator.typ_pass_wcs
    comparator typ_pass_wcs: wrong=0, err_mv=0.048822, t_dec_ns=4.0597, kick_mv=1.6217, idd_ua=3.2693, idd_idle_ua=0.0011142, cin_ff=273.36
    row comparator_decision, met on the schematic: 4.05965 ns (at most 10) at typ_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_wcs
    row comparator_input_error, met on the schematic: 0.0488216 mV (at most 2) at typ_pass_wcs

## startup at typ_pass_wcs

    signoff sim design/design.toml startup --corner typ_pass_wcs --samples 0 --out build/record/startup.typ_pass_wcs
    startup typ_pass_wcs: final_out_v=0.90913, final_ref_v=0.9936, final_vbp_v=0.8175, final_vbn_v=0.2722, settle_us=1.5241
    row startup, met on the schematic: 1.5241 us (at most 10) at typ_pass_wcs

## tia_ac at typ_pass_bcs

    signoff sim design/design.toml tia_ac --corner typ_pass_bcs --samples 0 --out build/record/tia_ac.typ_pass_bcs
    tia_ac typ_pass_bcs: dark_code=28, vf_v=0.16998, out_minus_in_v=-0.00025374, zt100k=11377, zt_dbohm=81.12, bw_mhz=16.632
    row transimpedance, met on the schematic: 81.1203 dBohm (at least 80) at typ_pass_bcs
    row bandwidth, met on the schematic: 16.6321 MHz (at least 10) at typ_pass_bcs
    row bandwidth_stretch, missed on the schematic: 16.6321 MHz (at least 20) at typ_pass_bcs

## tia_loop at typ_pass_bcs

    signoff sim design/design.toml tia_loop --corner typ_pass_bcs --samples 0 --out build/record/tia_loop.typ_pass_bcs
    tia_loop typ_pass_bcs cpd=0.5p: dark_code=28, t_dc_db=17.159, fc_mhz=13.928, pm_deg=76.743
    tia_loop typ_pass_bcs cpd=1p: dark_code=28, t_dc_db=17.159, fc_mhz=12.423, pm_deg=78.017
    tia_loop typ_pass_bcs cpd=2p: dark_code=28, t_dc_db=17.158, fc_mhz=10.219, pm_deg=80.358
    tia_loop typ_pass_bcs cpd=3p: dark_code=28, t_dc_db=17.158, fc_mhz=8.6788, pm_deg=82.342
    row phase_margin, met on the schematic: 76.7427 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 76.743 to 82.342

## replica_loop at typ_pass_bcs

    signoff sim design/design.toml replica_loop --corner typ_pass_bcs --samples 0 --out build/record/replica_loop.typ_pass_bcs
    replica_loop typ_pass_bcs: dark_code=28, t_dc_db=19.821, fc_mhz=7.6932, pm_deg=65.98
    row replica_phase_margin, met on the schematic: 65.98 deg (at least 45) at typ_pass_bcs

## tia_noise at typ_pass_bcs

    signoff sim design/design.toml tia_noise --corner typ_pass_bcs --samples 0 --out build/record/tia_noise.typ_pass_bcs
    tia_noise typ_pass_bcs: dark_code=28, in_pa=2.1734, contrib_rss_pa=2.1734, contrib_1_pa=1.1705, contrib_2_pa=0.85639, contrib_3_pa=0.55692, contrib_4_pa=0.53803, contrib_5_pa=0.51515
    row noise, met on the schematic: 2.17345 pA/rtHz (at most 5) at typ_pass_bcs
    row noise_stretch, met on the schematic: 2.17345 pA/rtHz (at most 3) at typ_pass_bcs

## tia_fwd at typ_pass_bcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_bcs --samples 0 --out build/record/tia_fwd.typ_pass_bcs
    tia_fwd typ_pass_bcs: dark_code=28, out_fs_v=0.66215, zt_fs_kohm=12.254, zt_top_kohm=12.348, vfwd_rest_v=0.18449, vfwd_v=0.18504
    tia_fwd typ_pass_bcs temp=85: dark_code=29, out_fs_v=0.64935, zt_fs_kohm=12.355, zt_top_kohm=12.459, vfwd_rest_v=0.19371, vfwd_v=0.19434
    tia_fwd typ_pass_bcs vdd=1.0: dark_code=31, out_fs_v=0.46534, zt_fs_kohm=12.222, zt_top_kohm=12.313, vfwd_rest_v=0.18309, vfwd_v=0.18363
    row forward_bias, met on the schematic: 0.185045 V (at most 0.35) at typ_pass_bcs
    row full_scale_slow_hot, met on the schematic: 12.4585 kohm (at least 10) at typ_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 12.3131 kohm (at least 10) at typ_pass_bcs vdd=1.0

## tia_op at typ_pass_bcs

    signoff sim design/design.toml tia_op --corner typ_pass_bcs --samples 0 --out build/record/tia_op.typ_pass_bcs --schematic
    tia_op typ_pass_bcs: dark_code=28, ma_id_ua=267.9, ma_gm_ms=5.0555, ma_gmb_ms=0.95525, mb_gm_ms=5.7196, mb_gmb_ms=1.1629, mb_vsd_v=0.1422, load_margin_fs_mv=159.87

## dac at typ_pass_bcs

    signoff sim design/design.toml dac --corner typ_pass_bcs --samples 0 --out build/record/dac.typ_pass_bcs
    dac typ_pass_bcs: isink_code0_ua=-2.5674, isink_code63_ua=9.807, isink_lsb_na=196.73, isink_code32_ua=3.7201
    row dac_low, met on the schematic: -2.567375 uA (at most -2) at typ_pass_bcs
    row dac_high, met on the schematic: 9.806994 uA (at least 6) at typ_pass_bcs

## comparator at typ_pass_bcs

    signoff sim design/design.toml comparator --corner typ_pass_bcs --samples 0 --out build/record/comparator.typ_pass_bcs
    comparator typ_pass_bcs: wrong=0, err_mv=0.029563, t_dec_ns=3.9885, kick_mv=1.7454, idd_ua=3.198, idd_idle_ua=0.0011142, cin_ff=230.16
    row comparator_decision, met on the schematic: 3.98851 ns (at most 10) at typ_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_bcs
    row comparator_input_error, met on the schematic: 0.029563 mV (at most 2) at typ_pass_bcs

## startup at typ_pass_bcs

    signoff sim design/design.toml startup --corner typ_pass_bcs --samples 0 --out build/record/startup.typ_pass_bcs
    startup typ_pass_bcs: final_out_v=0.96524, final_ref_v=1.0312, final_vbp_v=0.80941, final_vbn_v=0.2722, settle_us=1.2201
    row startup, met on the schematic: 1.22006 us (at most 10) at typ_pass_bcs

## tia_ac at slow_pass_bcs

    signoff sim design/design.toml tia_ac --corner slow_pass_bcs --samples 0 --out build/record/tia_ac.slow_pass_bcs
    tia_ac slow_pass_bcs: dark_code=30, vf_v=0.15778, out_minus_in_v=-0.00073741, zt100k=11614, zt_dbohm=81.299, bw_mhz=19.082
    row transimpedance, met on the schematic: 81.2994 dBohm (at least 80) at slow_pass_bcs
    row bandwidth, met on the schematic: 19.0818 MHz (at least 10) at slow_pass_bcs
    row bandwidth_stretch, missed on the schematic: 19.0818 MHz (at least 20) at slow_pass_bcs

## tia_loop at slow_pass_bcs

    signoff sim design/design.toml tia_loop --corner slow_pass_bcs --samples 0 --out build/record/tia_loop.slow_pass_bcs
    tia_loop slow_pass_bcs cpd=0.5p: dark_code=30, t_dc_db=19.188, fc_mhz=15.632, pm_deg=72.634
    tia_loop slow_pass_bcs cpd=1p: dark_code=30, t_dc_db=19.187, fc_mhz=13.992, pm_deg=73.745
    tia_loop slow_pass_bcs cpd=2p: dark_code=30, t_dc_db=19.186, fc_mhz=11.585, pm_deg=75.957
    tia_loop slow_pass_bcs cpd=3p: dark_code=30, t_dc_db=19.185, fc_mhz=9.8931, pm_deg=77.952
    row phase_margin, met on the schematic: 72.6341 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 72.634 to 77.952

## replica_loop at slow_pass_bcs

    signoff sim design/design.toml replica_loop --corner slow_pass_bcs --samples 0 --out build/record/replica_loop.slow_pass_bcs
    replica_loop slow_pass_bcs: dark_code=30, t_dc_db=23.543, fc_mhz=8.3804, pm_deg=59.402
    row replica_phase_margin, met on the schematic: 59.4017 deg (at least 45) at slow_pass_bcs

## tia_noise at slow_pass_bcs

    signoff sim design/design.toml tia_noise --corner slow_pass_bcs --samples 0 --out build/record/tia_noise.slow_pass_bcs
    tia_noise slow_pass_bcs: dark_code=30, in_pa=2.1026, contrib_rss_pa=2.1026, contrib_1_pa=1.052, contrib_2_pa=1.0285, contrib_3_pa=0.50881, contrib_4_pa=0.48654, contrib_5_pa=0.4789
    row noise, met on the schematic: 2.10263 pA/rtHz (at most 5) at slow_pass_bcs
    row noise_stretch, met on the schematic: 2.10263 pA/rtHz (at most 3) at slow_pass_bcs

## tia_fwd at slow_pass_bcs

    signoff sim design/design.toml tia_fwd --corner slow_pass_bcs --samples 0 --out build/record/tia_fwd.slow_pass_bcs
    tia_fwd slow_pass_bcs: dark_code=30, out_fs_v=0.46715, zt_fs_kohm=12.478, zt_top_kohm=12.515, vfwd_rest_v=0.17862, vfwd_v=0.17902
    tia_fwd slow_pass_bcs temp=85: dark_code=32, out_fs_v=0.45626, zt_fs_kohm=12.363, zt_top_kohm=12.438, vfwd_rest_v=0.18749, vfwd_v=0.18804
    tia_fwd slow_pass_bcs vdd=1.0: dark_code=30, out_fs_v=0.46715, zt_fs_kohm=12.478, zt_top_kohm=12.515, vfwd_rest_v=0.17862, vfwd_v=0.17902
    row forward_bias, met on the schematic: 0.179024 V (at most 0.35) at slow_pass_bcs
    row full_scale_slow_hot, met on the schematic: 12.4385 kohm (at least 10) at slow_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 12.5151 kohm (at least 10) at slow_pass_bcs vdd=1.0

## tia_op at slow_pass_bcs

    signoff sim design/design.toml tia_op --corner slow_pass_bcs --samples 0 --out build/record/tia_op.slow_pass_bcs --schematic
    tia_op slow_pass_bcs: dark_code=30, ma_id_ua=262.09, ma_gm_ms=6.8925, ma_gmb_ms=1.1477, mb_gm_ms=6.7271, mb_gmb_ms=1.2352, mb_vsd_v=0.11208, load_margin_fs_mv=95.127

## dac at slow_pass_bcs

    signoff sim design/design.toml dac --corner slow_pass_bcs --samples 0 --out build/record/dac.slow_pass_bcs
    dac slow_pass_bcs: isink_code0_ua=-2.4995, isink_code63_ua=8.8423, isink_lsb_na=180.33, isink_code32_ua=3.2653
    row dac_low, met on the schematic: -2.499508 uA (at most -2) at slow_pass_bcs
    row dac_high, met on the schematic: 8.842292 uA (at least 6) at slow_pass_bcs

## comparator at slow_pass_bcs

    signoff sim design/design.toml comparator --corner slow_pass_bcs --samples 0 --out build/record/comparator.slow_pass_bcs
    comparator slow_pass_bcs: wrong=0, err_mv=0.13728, t_dec_ns=6.183, kick_mv=1.6372, idd_ua=2.3222, idd_idle_ua=3.4796e-05, cin_ff=229.22
    row comparator_decision, met on the schematic: 6.18299 ns (at most 10) at slow_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_pass_bcs
    row comparator_input_error, met on the schematic: 0.137279 mV (at most 2) at slow_pass_bcs

## startup at slow_pass_bcs

    signoff sim design/design.toml startup --corner slow_pass_bcs --samples 0 --out build/record/startup.slow_pass_bcs
    startup slow_pass_bcs: final_out_v=0.77552, final_ref_v=0.84256, final_vbp_v=0.4969, final_vbn_v=0.34768, settle_us=4.3899
    row startup, met on the schematic: 4.38989 us (at most 10) at slow_pass_bcs

## tia_ac at fast_pass_wcs

    signoff sim design/design.toml tia_ac --corner fast_pass_wcs --samples 0 --out build/record/tia_ac.fast_pass_wcs
    tia_ac fast_pass_wcs: dark_code=28, vf_v=0.2284, out_minus_in_v=0.0016759, zt100k=14947, zt_dbohm=83.491, bw_mhz=18.108
    row transimpedance, met on the schematic: 83.4909 dBohm (at least 80) at fast_pass_wcs
    row bandwidth, met on the schematic: 18.1075 MHz (at least 10) at fast_pass_wcs
    row bandwidth_stretch, missed on the schematic: 18.1075 MHz (at least 20) at fast_pass_wcs

## tia_loop at fast_pass_wcs

    signoff sim design/design.toml tia_loop --corner fast_pass_wcs --samples 0 --out build/record/tia_loop.fast_pass_wcs
    tia_loop fast_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=20.608, fc_mhz=14.649, pm_deg=68.137
    tia_loop fast_pass_wcs cpd=1p: dark_code=28, t_dc_db=20.607, fc_mhz=13.172, pm_deg=69.146
    tia_loop fast_pass_wcs cpd=2p: dark_code=28, t_dc_db=20.607, fc_mhz=10.995, pm_deg=71.276
    tia_loop fast_pass_wcs cpd=3p: dark_code=28, t_dc_db=20.606, fc_mhz=9.4527, pm_deg=73.29
    row phase_margin, met on the schematic: 68.1369 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 68.137 to 73.29

## replica_loop at fast_pass_wcs

    signoff sim design/design.toml replica_loop --corner fast_pass_wcs --samples 0 --out build/record/replica_loop.fast_pass_wcs
    replica_loop fast_pass_wcs: dark_code=28, t_dc_db=23.26, fc_mhz=7.0336, pm_deg=61.75
    row replica_phase_margin, met on the schematic: 61.7504 deg (at least 45) at fast_pass_wcs

## tia_noise at fast_pass_wcs

    signoff sim design/design.toml tia_noise --corner fast_pass_wcs --samples 0 --out build/record/tia_noise.fast_pass_wcs
    tia_noise fast_pass_wcs: dark_code=28, in_pa=1.9405, contrib_rss_pa=1.9405, contrib_1_pa=1.1292, contrib_2_pa=0.5565, contrib_3_pa=0.51655, contrib_4_pa=0.431, contrib_5_pa=0.41241
    row noise, met on the schematic: 1.94045 pA/rtHz (at most 5) at fast_pass_wcs
    row noise_stretch, met on the schematic: 1.94045 pA/rtHz (at most 3) at fast_pass_wcs

## tia_fwd at fast_pass_wcs

    signoff sim design/design.toml tia_fwd --corner fast_pass_wcs --samples 0 --out build/record/tia_fwd.fast_pass_wcs
    tia_fwd fast_pass_wcs: dark_code=28, out_fs_v=0.62652, zt_fs_kohm=15.559, zt_top_kohm=15.599, vfwd_rest_v=0.2432, vfwd_v=0.24408
    tia_fwd fast_pass_wcs temp=85: dark_code=28, out_fs_v=0.62652, zt_fs_kohm=15.559, zt_top_kohm=15.599, vfwd_rest_v=0.2432, vfwd_v=0.24408
    tia_fwd fast_pass_wcs vdd=1.0: dark_code=31, out_fs_v=0.31676, zt_fs_kohm=15.31, zt_top_kohm=14.315, vfwd_rest_v=0.23981, vfwd_v=0.24121
    row forward_bias, met on the schematic: 0.244076 V (at most 0.35) at fast_pass_wcs
    row full_scale_slow_hot, met on the schematic: 15.5994 kohm (at least 10) at fast_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 14.3152 kohm (at least 10) at fast_pass_wcs vdd=1.0

## tia_op at fast_pass_wcs

    signoff sim design/design.toml tia_op --corner fast_pass_wcs --samples 0 --out build/record/tia_op.fast_pass_wcs --schematic
    tia_op fast_pass_wcs: dark_code=29, ma_id_ua=285.1, ma_gm_ms=4.2642, ma_gmb_ms=0.98104, mb_gm_ms=5.2724, mb_gmb_ms=1.2544, mb_vsd_v=0.20405, load_margin_fs_mv=116.65

## dac at fast_pass_wcs

    signoff sim design/design.toml dac --corner fast_pass_wcs --samples 0 --out build/record/dac.fast_pass_wcs
    dac fast_pass_wcs: isink_code0_ua=-2.7443, isink_code63_ua=10.439, isink_lsb_na=209.6, isink_code32_ua=3.9532
    row dac_low, met on the schematic: -2.744307 uA (at most -2) at fast_pass_wcs
    row dac_high, met on the schematic: 10.43923 uA (at least 6) at fast_pass_wcs

## comparator at fast_pass_wcs

    signoff sim design/design.toml comparator --corner fast_pass_wcs --samples 0 --out build/record/comparator.fast_pass_wcs
    comparator fast_pass_wcs: wrong=0, err_mv=0.044922, t_dec_ns=3.6479, kick_mv=2.1577, idd_ua=4.2792, idd_idle_ua=0.045369, cin_ff=273.84
    row comparator_decision, met on the schematic: 3.64793 ns (at most 10) at fast_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_pass_wcs
    row comparator_input_error, met on the schematic: 0.0449223 mV (at most 2) at fast_pass_wcs

## startup at fast_pass_wcs

    signoff sim design/design.toml startup --corner fast_pass_wcs --samples 0 --out build/record/startup.fast_pass_wcs
    startup fast_pass_wcs: final_out_v=1.0068, final_ref_v=1.095, final_vbp_v=1.0454, final_vbn_v=0.20313, settle_us=1.2553
    row startup, met on the schematic: 1.25529 us (at most 10) at fast_pass_wcs
