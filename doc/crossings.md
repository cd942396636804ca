# Crossings

Written by `design/record.py crossings` at commit 43bf146 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

Each block's shortest bench at the crossings that the specification's ranges allow: slow and hot (ss, 1.0 V, 85 C, passives wcs), fast and cold (ff, 1.32 V, -40 C, bcs), fast at 1.0 V (ff, 85 C, bcs), and passives against transistors (tt with wcs and with bcs, ss at 1.0 V and -40 C with bcs, ff at 1.32 V and 85 C with wcs). The core is the extracted one except in tia_op, whose device probes need the schematic.

## tia_ac at slow_hot

    signoff sim design/design.toml tia_ac --corner slow_hot --samples 0 --out build/record/crossings/tia_ac.slow_hot
    tia_ac slow_hot: dark_code=28, vf_v=0.23911, out_minus_in_v=-0.0015056, zt100k=13836, zt_dbohm=82.82, bw_mhz=18.428
    row transimpedance, met on the schematic: 82.8199 dBohm (at least 80) at slow_hot
    row bandwidth, met on the schematic: 18.428 MHz (at least 10) at slow_hot
    row bandwidth_stretch, missed on the schematic: 18.428 MHz (at least 20) at slow_hot
    row transimpedance_kept, met on the schematic: 82.8199 dBohm (at least 80.5) at slow_hot
    row bandwidth_kept, met on the schematic: 18.428 MHz (at least 16.8) at slow_hot

## tia_loop at slow_hot

    signoff sim design/design.toml tia_loop --corner slow_hot --samples 0 --out build/record/crossings/tia_loop.slow_hot
    tia_loop slow_hot cpd=0.5p: dark_code=28, t_dc_db=24.469, fc_mhz=15.372, pm_deg=62.725
    tia_loop slow_hot cpd=1p: dark_code=28, t_dc_db=24.469, fc_mhz=13.725, pm_deg=63.631
    tia_loop slow_hot cpd=2p: dark_code=28, t_dc_db=24.469, fc_mhz=11.37, pm_deg=65.749
    tia_loop slow_hot cpd=3p: dark_code=28, t_dc_db=24.468, fc_mhz=9.7393, pm_deg=67.861
    row phase_margin, met on the schematic: 62.7255 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 62.725 to 67.861

## tia_loop_fs at slow_hot

    signoff sim design/design.toml tia_loop_fs --corner slow_hot --samples 0 --out build/record/crossings/tia_loop_fs.slow_hot
    tia_loop_fs slow_hot cpd=0.5p: dark_code=28, t_dc_db=13.139, fc_mhz=11.746, pm_deg=71.787
    tia_loop_fs slow_hot cpd=1p: dark_code=28, t_dc_db=13.139, fc_mhz=10.482, pm_deg=73.322
    tia_loop_fs slow_hot cpd=2p: dark_code=28, t_dc_db=13.139, fc_mhz=8.6402, pm_deg=76.31
    tia_loop_fs slow_hot cpd=3p: dark_code=28, t_dc_db=13.139, fc_mhz=7.3516, pm_deg=78.97
    row phase_margin_full_scale, met on the schematic: 71.7868 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 71.787 to 78.97

## tia_step at slow_hot

    signoff sim design/design.toml tia_step --corner slow_hot --samples 0 --out build/record/crossings/tia_step.slow_hot
    tia_step slow_hot cpd=0.5p: dark_code=28, step_rest_mv=13.854, overshoot_rest_pct=9.989, pm_rest_deg=58.605, step_fs_mv=11.871, overshoot_fs_pct=10.175, pm_fs_deg=58.395, pm_deg=58.395
    tia_step slow_hot cpd=1p: dark_code=28, step_rest_mv=13.854, overshoot_rest_pct=9.2462, pm_rest_deg=59.453, step_fs_mv=11.872, overshoot_fs_pct=9.09, pm_fs_deg=59.633, pm_deg=59.453
    tia_step slow_hot cpd=2p: dark_code=28, step_rest_mv=13.854, overshoot_rest_pct=7.536, pm_rest_deg=61.459, step_fs_mv=11.872, overshoot_fs_pct=7.0023, pm_fs_deg=62.104, pm_deg=61.459
    tia_step slow_hot cpd=3p: dark_code=28, step_rest_mv=13.855, overshoot_rest_pct=5.8874, pm_rest_deg=63.484, step_fs_mv=11.872, overshoot_fs_pct=5.185, pm_fs_deg=64.384, pm_deg=63.484
    row whole_loop_margin, met on the schematic: 58.3946 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 58.395 to 63.484

## replica_loop at slow_hot

    signoff sim design/design.toml replica_loop --corner slow_hot --samples 0 --out build/record/crossings/replica_loop.slow_hot
    replica_loop slow_hot: dark_code=28, t_dc_db=24.819, fc_mhz=1.8126, pm_deg=61.864
    row replica_phase_margin, met on the schematic: 61.8642 deg (at least 45) at slow_hot

## tia_noise at slow_hot

    signoff sim design/design.toml tia_noise --corner slow_hot --samples 0 --out build/record/crossings/tia_noise.slow_hot
    tia_noise slow_hot: dark_code=28, in_pa=3.412, contrib_rss_pa=3.412, in_10k_pa=9.7539, in_100k_pa=4.2449, in_10m_pa=4.5889, in_band_pa=4.5889, in_rms_na=11.404, contrib_1_pa=1.2951, contrib_2_pa=1.2683, contrib_3_pa=1.2682, contrib_4_pa=1.2185, contrib_5_pa=0.96226, contrib_100k_1_pa=1.8587, contrib_100k_2_pa=1.5742, contrib_100k_3_pa=1.3346
    row noise, met on the schematic: 3.41199 pA/rtHz (at most 5) at slow_hot
    row noise_stretch, missed on the schematic: 3.41199 pA/rtHz (at most 3) at slow_hot
    row noise_band, met on the schematic: 4.58889 pA/rtHz (at most 5) at slow_hot

## tia_pulse at slow_hot

    signoff sim design/design.toml tia_pulse --corner slow_hot --samples 0 --out build/record/crossings/tia_pulse.slow_hot
    tia_pulse slow_hot: dark_code=28, swing_v=0.41354, memory_mv=1.057, memory_5us_mv=0.57671
    row pulse_memory, met on the schematic: 1.05697 mV (at most 2.5) at slow_hot

## tia_fwd at slow_hot

    signoff sim design/design.toml tia_fwd --corner slow_hot --samples 0 --out build/record/crossings/tia_fwd.slow_hot
    tia_fwd slow_hot: dark_code=28, out_fs_v=0.34573, zt_fs_kohm=13.789, zt_top_kohm=12.26, vfwd_rest_v=0.28462, vfwd_v=0.28479
    tia_fwd slow_hot temp=85: dark_code=28, out_fs_v=0.34573, zt_fs_kohm=13.789, zt_top_kohm=12.26, vfwd_rest_v=0.28462, vfwd_v=0.28479
    tia_fwd slow_hot vdd=1.0: dark_code=28, out_fs_v=0.34573, zt_fs_kohm=13.789, zt_top_kohm=12.26, vfwd_rest_v=0.28462, vfwd_v=0.28479
    row forward_bias, met on the schematic: 0.284787 V (at most 0.35) at slow_hot
    row full_scale_slow_hot, met on the schematic: 12.2597 kohm (at least 10) at slow_hot temp=85
    row full_scale_fast_low, met on the schematic: 12.2597 kohm (at least 10) at slow_hot vdd=1.0

## tia_op at slow_hot

    signoff sim design/design.toml tia_op --corner slow_hot --samples 0 --out build/record/crossings/tia_op.slow_hot --schematic
    tia_op slow_hot: dark_code=28, ma_id_ua=182.08, ma_gm_ms=2.8126, ma_gmb_ms=0.64242, mb_gm_ms=3.4964, mb_gmb_ms=0.79767, mb_vsd_v=0.20942, load_margin_fs_mv=-91.857

## dac at slow_hot

    signoff sim design/design.toml dac --corner slow_hot --samples 0 --out build/record/crossings/dac.slow_hot
    dac slow_hot: isink_code0_ua=-2.5191, isink_code63_ua=9.6807, isink_lsb_na=195.01, isink_code32_ua=3.6931
    row dac_low, met on the schematic: -2.519104 uA (at most -2) at slow_hot
    row dac_high, met on the schematic: 9.680724 uA (at least 6) at slow_hot

## comparator at slow_hot

    signoff sim design/design.toml comparator --corner slow_hot --samples 0 --out build/record/crossings/comparator.slow_hot
    comparator slow_hot: wrong=0, err_mv=0.092193, t_dec_ns=7.4889, kick_mv=1.3934, idd_ua=2.5351, cin_off_ff=6.6866, idd_idle_ua=0.0009479, cin_ff=272.82
    row comparator_decision, met on the schematic: 7.48893 ns (at most 10) at slow_hot
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_hot
    row comparator_input_error, met on the schematic: 0.092193 mV (at most 2) at slow_hot

## startup at slow_hot

    signoff sim design/design.toml startup --corner slow_hot --samples 0 --out build/record/crossings/startup.slow_hot
    startup slow_hot: final_out_v=0.95488, final_ref_v=0.95698, final_vbp_v=0.62578, final_vbn_v=0.27993, final_vbn_dac_v=0.649, settle_us=8.2113, vfwd_v=0.17782
    startup slow_hot tramp=1u: final_out_v=0.95488, final_ref_v=0.95698, final_vbp_v=0.62578, final_vbn_v=0.27993, final_vbn_dac_v=0.649, settle_us=8.2113, vfwd_v=0.17782
    startup slow_hot tramp=100u: final_out_v=0.95488, final_ref_v=0.95698, final_vbp_v=0.62578, final_vbn_v=0.27993, final_vbn_dac_v=0.649, settle_us=11.565, vfwd_v=0.35225
    row startup, met on the schematic: 8.21135 us (at most 10) at slow_hot
    row startup_forward_bias, missed on the schematic: 0.352255 V (at most 0.35) at slow_hot tramp=100u; 2 values from 0.17782 to 0.35225, 1 outside
    FAILED (exit 1): ematic: 8.21135 us (at most 10) at slow_hot
row startup_forward_bias, missed on the schematic: 0.352255 V (at most 0.35) at slow_hot tramp=100u; 2 values from 0.17782 to 0.35225, 1 outside
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/startup.slow_hot/spec

## tia_overload at slow_hot

    signoff sim design/design.toml tia_overload --corner slow_hot --samples 0 --out build/record/crossings/tia_overload.slow_hot
    tia_overload slow_hot: dark_code=28, swing_v=0.6254, ref_shift_mv=6.3818, recovery_mv=1.0346, in_above_vdd_v=0.058274
    row overload_reference_shift, missed on the schematic: 6.38176 mV (at most 3) at slow_hot
    row overload_recovery, met on the schematic: 1.03462 mV (at most 2.5) at slow_hot
    FAILED (exit 1): _v=0.058274
row overload_reference_shift, missed on the schematic: 6.38176 mV (at most 3) at slow_hot
row overload_recovery, met on the schematic: 1.03462 mV (at most 2.5) at slow_hot
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/tia_overload.slow_hot/spec

## supply at slow_hot

    signoff sim design/design.toml supply --corner slow_hot --samples 0 --out build/record/crossings/supply.slow_hot
    supply slow_hot cpd=0.5p: dark_code=28, rej_low_db=33.793, rej_10m_db=18.083, rej_out_1k_db=-0.049112, rej_low_quiet_db=33.794, rej_10m_quiet_db=4.8018
    supply slow_hot cpd=2p: dark_code=28, rej_low_db=33.793, rej_10m_db=17.909, rej_out_1k_db=-0.049113, rej_low_quiet_db=33.37, rej_10m_quiet_db=-5.3299
    supply slow_hot cpd=3p: dark_code=28, rej_low_db=33.793, rej_10m_db=16.506, rej_out_1k_db=-0.049113, rej_low_quiet_db=30.847, rej_10m_quiet_db=-8.1657
    row supply_rejection_low, met on the schematic: 33.7929 dB (at least 30) at slow_hot cpd=3p; 3 values from 33.793 to 33.793
    row supply_rejection_10m, met on the schematic: 16.5065 dB (at least 12) at slow_hot cpd=3p; 3 values from 16.506 to 18.083

## tia_ac at fast_cold

    signoff sim design/design.toml tia_ac --corner fast_cold --samples 0 --out build/record/crossings/tia_ac.fast_cold
    tia_ac fast_cold: dark_code=28, vf_v=0.17629, out_minus_in_v=-0.0018621, zt100k=10726, zt_dbohm=80.609, bw_mhz=21.509
    row transimpedance, met on the schematic: 80.6088 dBohm (at least 80) at fast_cold
    row bandwidth, met on the schematic: 21.5088 MHz (at least 10) at fast_cold
    row bandwidth_stretch, met on the schematic: 21.5088 MHz (at least 20) at fast_cold
    row transimpedance_kept, met on the schematic: 80.6088 dBohm (at least 80.5) at fast_cold
    row bandwidth_kept, met on the schematic: 21.5088 MHz (at least 16.8) at fast_cold

## tia_loop at fast_cold

    signoff sim design/design.toml tia_loop --corner fast_cold --samples 0 --out build/record/crossings/tia_loop.fast_cold
    tia_loop fast_cold cpd=0.5p: dark_code=28, t_dc_db=21.682, fc_mhz=18.648, pm_deg=65.013
    tia_loop fast_cold cpd=1p: dark_code=28, t_dc_db=21.682, fc_mhz=16.371, pm_deg=66.557
    tia_loop fast_cold cpd=2p: dark_code=28, t_dc_db=21.681, fc_mhz=13.216, pm_deg=69.568
    tia_loop fast_cold cpd=3p: dark_code=28, t_dc_db=21.681, fc_mhz=11.101, pm_deg=72.214
    row phase_margin, met on the schematic: 65.0127 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 65.013 to 72.214

## tia_loop_fs at fast_cold

    signoff sim design/design.toml tia_loop_fs --corner fast_cold --samples 0 --out build/record/crossings/tia_loop_fs.fast_cold
    tia_loop_fs fast_cold cpd=0.5p: dark_code=28, t_dc_db=26.934, fc_mhz=17.193, pm_deg=56.996
    tia_loop_fs fast_cold cpd=1p: dark_code=28, t_dc_db=26.933, fc_mhz=15.479, pm_deg=58.236
    tia_loop_fs fast_cold cpd=2p: dark_code=28, t_dc_db=26.933, fc_mhz=12.983, pm_deg=60.781
    tia_loop_fs fast_cold cpd=3p: dark_code=28, t_dc_db=26.932, fc_mhz=11.223, pm_deg=63.183
    row phase_margin_full_scale, met on the schematic: 56.9963 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 56.996 to 63.183

## tia_step at fast_cold

    signoff sim design/design.toml tia_step --corner fast_cold --samples 0 --out build/record/crossings/tia_step.fast_cold
    tia_step fast_cold cpd=0.5p: dark_code=28, step_rest_mv=10.75, overshoot_rest_pct=9.161, pm_rest_deg=59.551, step_fs_mv=10.908, overshoot_fs_pct=13.546, pm_fs_deg=54.703, pm_deg=54.703
    tia_step fast_cold cpd=1p: dark_code=28, step_rest_mv=10.75, overshoot_rest_pct=7.9354, pm_rest_deg=60.983, step_fs_mv=10.908, overshoot_fs_pct=12.444, pm_fs_deg=55.887, pm_deg=55.887
    tia_step fast_cold cpd=2p: dark_code=28, step_rest_mv=10.75, overshoot_rest_pct=5.6191, pm_rest_deg=63.825, step_fs_mv=10.908, overshoot_fs_pct=10.24, pm_fs_deg=58.322, pm_deg=58.322
    tia_step fast_cold cpd=3p: dark_code=28, step_rest_mv=10.75, overshoot_rest_pct=3.7084, pm_rest_deg=66.379, step_fs_mv=10.908, overshoot_fs_pct=8.2344, pm_fs_deg=60.63, pm_deg=60.63
    row whole_loop_margin, met on the schematic: 54.7029 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 54.703 to 60.63

## replica_loop at fast_cold

    signoff sim design/design.toml replica_loop --corner fast_cold --samples 0 --out build/record/crossings/replica_loop.fast_cold
    replica_loop fast_cold: dark_code=28, t_dc_db=22.005, fc_mhz=2.4594, pm_deg=65.024
    row replica_phase_margin, met on the schematic: 65.0236 deg (at least 45) at fast_cold

## tia_noise at fast_cold

    signoff sim design/design.toml tia_noise --corner fast_cold --samples 0 --out build/record/crossings/tia_noise.fast_cold
    tia_noise fast_cold: dark_code=28, in_pa=3.2511, contrib_rss_pa=3.2511, in_10k_pa=10.749, in_100k_pa=4.3717, in_10m_pa=3.9238, in_band_pa=4.3717, in_rms_na=10.755, contrib_1_pa=1.2857, contrib_2_pa=1.1335, contrib_3_pa=1.1335, contrib_4_pa=1.1126, contrib_5_pa=1.0074, contrib_100k_1_pa=1.9892, contrib_100k_2_pa=1.7026, contrib_100k_3_pa=1.4347
    row noise, met on the schematic: 3.25112 pA/rtHz (at most 5) at fast_cold
    row noise_stretch, missed on the schematic: 3.25112 pA/rtHz (at most 3) at fast_cold
    row noise_band, met on the schematic: 4.37172 pA/rtHz (at most 5) at fast_cold

## tia_pulse at fast_cold

    signoff sim design/design.toml tia_pulse --corner fast_cold --samples 0 --out build/record/crossings/tia_pulse.fast_cold
    tia_pulse fast_cold: dark_code=28, swing_v=0.32871, memory_mv=0.41608, memory_5us_mv=0.17452
    row pulse_memory, met on the schematic: 0.416083 mV (at most 2.5) at fast_cold

## tia_fwd at fast_cold

    signoff sim design/design.toml tia_fwd --corner fast_cold --samples 0 --out build/record/crossings/tia_fwd.fast_cold
    tia_fwd fast_cold: dark_code=28, out_fs_v=0.81312, zt_fs_kohm=10.958, zt_top_kohm=10.935, vfwd_rest_v=0.22495, vfwd_v=0.22502
    tia_fwd fast_cold temp=85: dark_code=28, out_fs_v=0.77587, zt_fs_kohm=11.209, zt_top_kohm=11.107, vfwd_rest_v=0.24805, vfwd_v=0.24822
    tia_fwd fast_cold vdd=1.0: dark_code=28, out_fs_v=0.49512, zt_fs_kohm=10.923, zt_top_kohm=10.885, vfwd_rest_v=0.22331, vfwd_v=0.22337
    row forward_bias, met on the schematic: 0.225019 V (at most 0.35) at fast_cold
    row full_scale_slow_hot, met on the schematic: 11.1073 kohm (at least 10) at fast_cold temp=85
    row full_scale_fast_low, met on the schematic: 10.8854 kohm (at least 10) at fast_cold vdd=1.0

## tia_op at fast_cold

    signoff sim design/design.toml tia_op --corner fast_cold --samples 0 --out build/record/crossings/tia_op.fast_cold --schematic
    tia_op fast_cold: dark_code=28, ma_id_ua=173.38, ma_gm_ms=3.4706, ma_gmb_ms=0.68212, mb_gm_ms=4.6247, mb_gmb_ms=0.89006, mb_vsd_v=0.15388, load_margin_fs_mv=146.38

## dac at fast_cold

    signoff sim design/design.toml dac --corner fast_cold --samples 0 --out build/record/crossings/dac.fast_cold
    dac fast_cold: isink_code0_ua=-2.4887, isink_code63_ua=9.4208, isink_lsb_na=190.48, isink_code32_ua=3.5706
    row dac_low, met on the schematic: -2.488746 uA (at most -2) at fast_cold
    row dac_high, met on the schematic: 9.420786 uA (at least 6) at fast_cold

## comparator at fast_cold

    signoff sim design/design.toml comparator --corner fast_cold --samples 0 --out build/record/crossings/comparator.fast_cold
    comparator fast_cold: wrong=0, err_mv=0.025848, t_dec_ns=2.5815, kick_mv=1.9587, idd_ua=3.7796, cin_off_ff=6.5707, idd_idle_ua=0.0017386, cin_ff=230.74
    row comparator_decision, met on the schematic: 2.58154 ns (at most 10) at fast_cold
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_cold
    row comparator_input_error, met on the schematic: 0.0258481 mV (at most 2) at fast_cold

## startup at fast_cold

    signoff sim design/design.toml startup --corner fast_cold --samples 0 --out build/record/crossings/startup.fast_cold
    startup fast_cold: final_out_v=1.3009, final_ref_v=1.3014, final_vbp_v=0.94836, final_vbn_v=0.26835, final_vbn_dac_v=0.49712, settle_us=4.9471, vfwd_v=0.080256
    startup fast_cold tramp=1u: final_out_v=1.3009, final_ref_v=1.3014, final_vbp_v=0.94836, final_vbn_v=0.26835, final_vbn_dac_v=0.49712, settle_us=4.9471, vfwd_v=0.080256
    startup fast_cold tramp=100u: final_out_v=1.3009, final_ref_v=1.3014, final_vbp_v=0.94836, final_vbn_v=0.26835, final_vbn_dac_v=0.49712, settle_us=10.406, vfwd_v=0.37651
    row startup, met on the schematic: 4.9471 us (at most 10) at fast_cold
    row startup_forward_bias, missed on the schematic: 0.376515 V (at most 0.35) at fast_cold tramp=100u; 2 values from 0.080256 to 0.37651, 1 outside
    FAILED (exit 1): tic: 4.9471 us (at most 10) at fast_cold
row startup_forward_bias, missed on the schematic: 0.376515 V (at most 0.35) at fast_cold tramp=100u; 2 values from 0.080256 to 0.37651, 1 outside
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/startup.fast_cold/spec

## tia_overload at fast_cold

    signoff sim design/design.toml tia_overload --corner fast_cold --samples 0 --out build/record/crossings/tia_overload.fast_cold
    tia_overload fast_cold: dark_code=28, swing_v=0.71062, ref_shift_mv=2.1117, recovery_mv=0.39933, in_above_vdd_v=0.059724
    row overload_reference_shift, met on the schematic: 2.11168 mV (at most 3) at fast_cold
    row overload_recovery, met on the schematic: 0.399328 mV (at most 2.5) at fast_cold

## supply at fast_cold

    signoff sim design/design.toml supply --corner fast_cold --samples 0 --out build/record/crossings/supply.fast_cold
    supply fast_cold cpd=0.5p: dark_code=28, rej_low_db=52.312, rej_10m_db=33.627, rej_out_1k_db=0.027657, rej_low_quiet_db=58.7, rej_10m_quiet_db=9.1006
    supply fast_cold cpd=2p: dark_code=28, rej_low_db=51.831, rej_10m_db=29.783, rej_out_1k_db=0.027657, rej_low_quiet_db=39.168, rej_10m_quiet_db=-2.4928
    supply fast_cold cpd=3p: dark_code=28, rej_low_db=51.524, rej_10m_db=23.899, rej_out_1k_db=0.027656, rej_low_quiet_db=35.065, rej_10m_quiet_db=-5.5834
    row supply_rejection_low, met on the schematic: 51.5238 dB (at least 30) at fast_cold cpd=3p; 3 values from 51.524 to 52.312
    row supply_rejection_10m, met on the schematic: 23.899 dB (at least 12) at fast_cold cpd=3p; 3 values from 23.899 to 33.627

## tia_ac at fast_low

    signoff sim design/design.toml tia_ac --corner fast_low --samples 0 --out build/record/crossings/tia_ac.fast_low
    tia_ac fast_low: dark_code=28, vf_v=0.20278, out_minus_in_v=-0.0024238, zt100k=10917, zt_dbohm=80.762, bw_mhz=19.78
    row transimpedance, met on the schematic: 80.7623 dBohm (at least 80) at fast_low
    row bandwidth, met on the schematic: 19.7804 MHz (at least 10) at fast_low
    row bandwidth_stretch, missed on the schematic: 19.7804 MHz (at least 20) at fast_low
    row transimpedance_kept, met on the schematic: 80.7623 dBohm (at least 80.5) at fast_low
    row bandwidth_kept, met on the schematic: 19.7804 MHz (at least 16.8) at fast_low

## tia_loop at fast_low

    signoff sim design/design.toml tia_loop --corner fast_low --samples 0 --out build/record/crossings/tia_loop.fast_low
    tia_loop fast_low cpd=0.5p: dark_code=28, t_dc_db=21.585, fc_mhz=16.689, pm_deg=66.123
    tia_loop fast_low cpd=1p: dark_code=28, t_dc_db=21.585, fc_mhz=14.83, pm_deg=67.475
    tia_loop fast_low cpd=2p: dark_code=28, t_dc_db=21.585, fc_mhz=12.169, pm_deg=70.147
    tia_loop fast_low cpd=3p: dark_code=28, t_dc_db=21.584, fc_mhz=10.335, pm_deg=72.541
    row phase_margin, met on the schematic: 66.1226 deg (at least 45) at fast_low cpd=0.5p; 4 values from 66.123 to 72.541

## tia_loop_fs at fast_low

    signoff sim design/design.toml tia_loop_fs --corner fast_low --samples 0 --out build/record/crossings/tia_loop_fs.fast_low
    tia_loop_fs fast_low cpd=0.5p: dark_code=28, t_dc_db=19.187, fc_mhz=15.674, pm_deg=61.883
    tia_loop_fs fast_low cpd=1p: dark_code=28, t_dc_db=19.187, fc_mhz=14.139, pm_deg=63.19
    tia_loop_fs fast_low cpd=2p: dark_code=28, t_dc_db=19.187, fc_mhz=11.87, pm_deg=65.84
    tia_loop_fs fast_low cpd=3p: dark_code=28, t_dc_db=19.187, fc_mhz=10.252, pm_deg=68.311
    row phase_margin_full_scale, met on the schematic: 61.8834 deg (at least 45) at fast_low cpd=0.5p; 4 values from 61.883 to 68.311

## tia_step at fast_low

    signoff sim design/design.toml tia_step --corner fast_low --samples 0 --out build/record/crossings/tia_step.fast_low
    tia_step fast_low cpd=0.5p: dark_code=28, step_rest_mv=10.948, overshoot_rest_pct=8.483, pm_rest_deg=60.338, step_fs_mv=10.448, overshoot_fs_pct=12.628, pm_fs_deg=55.687, pm_deg=55.687
    tia_step fast_low cpd=1p: dark_code=28, step_rest_mv=10.948, overshoot_rest_pct=7.4252, pm_rest_deg=61.592, step_fs_mv=10.448, overshoot_fs_pct=11.55, pm_fs_deg=56.863, pm_deg=56.863
    tia_step fast_low cpd=2p: dark_code=28, step_rest_mv=10.948, overshoot_rest_pct=5.3941, pm_rest_deg=64.113, step_fs_mv=10.449, overshoot_fs_pct=9.4199, pm_fs_deg=59.254, pm_deg=59.254
    tia_step fast_low cpd=3p: dark_code=28, step_rest_mv=10.948, overshoot_rest_pct=3.6753, pm_rest_deg=66.426, step_fs_mv=10.449, overshoot_fs_pct=7.4949, pm_fs_deg=61.509, pm_deg=61.509
    row whole_loop_margin, met on the schematic: 55.6873 deg (at least 45) at fast_low cpd=0.5p; 4 values from 55.687 to 61.509

## replica_loop at fast_low

    signoff sim design/design.toml replica_loop --corner fast_low --samples 0 --out build/record/crossings/replica_loop.fast_low
    replica_loop fast_low: dark_code=28, t_dc_db=22.163, fc_mhz=2.3624, pm_deg=64.801
    row replica_phase_margin, met on the schematic: 64.8013 deg (at least 45) at fast_low

## tia_noise at fast_low

    signoff sim design/design.toml tia_noise --corner fast_low --samples 0 --out build/record/crossings/tia_noise.fast_low
    tia_noise fast_low: dark_code=28, in_pa=3.7849, contrib_rss_pa=3.7849, in_10k_pa=11.027, in_100k_pa=4.8042, in_10m_pa=4.768, in_band_pa=4.8042, in_rms_na=12.671, contrib_1_pa=1.3993, contrib_2_pa=1.3992, contrib_3_pa=1.383, contrib_4_pa=1.3698, contrib_5_pa=1.0998, contrib_100k_1_pa=1.9775, contrib_100k_2_pa=1.9396, contrib_100k_3_pa=1.4432
    row noise, met on the schematic: 3.78495 pA/rtHz (at most 5) at fast_low
    row noise_stretch, missed on the schematic: 3.78495 pA/rtHz (at most 3) at fast_low
    row noise_band, met on the schematic: 4.80423 pA/rtHz (at most 5) at fast_low

## tia_pulse at fast_low

    signoff sim design/design.toml tia_pulse --corner fast_low --samples 0 --out build/record/crossings/tia_pulse.fast_low
    tia_pulse fast_low: dark_code=28, swing_v=0.33259, memory_mv=0.69472, memory_5us_mv=0.33037
    row pulse_memory, met on the schematic: 0.69472 mV (at most 2.5) at fast_low

## tia_fwd at fast_low

    signoff sim design/design.toml tia_fwd --corner fast_low --samples 0 --out build/record/crossings/tia_fwd.fast_low
    tia_fwd fast_low: dark_code=28, out_fs_v=0.46216, zt_fs_kohm=11.088, zt_top_kohm=10.576, vfwd_rest_v=0.24458, vfwd_v=0.24477
    tia_fwd fast_low temp=85: dark_code=28, out_fs_v=0.46216, zt_fs_kohm=11.088, zt_top_kohm=10.576, vfwd_rest_v=0.24458, vfwd_v=0.24477
    tia_fwd fast_low vdd=1.0: dark_code=28, out_fs_v=0.46216, zt_fs_kohm=11.088, zt_top_kohm=10.576, vfwd_rest_v=0.24458, vfwd_v=0.24477
    row forward_bias, met on the schematic: 0.244765 V (at most 0.35) at fast_low
    row full_scale_slow_hot, met on the schematic: 10.5764 kohm (at least 10) at fast_low temp=85
    row full_scale_fast_low, met on the schematic: 10.5764 kohm (at least 10) at fast_low vdd=1.0

## tia_op at fast_low

    signoff sim design/design.toml tia_op --corner fast_low --samples 0 --out build/record/crossings/tia_op.fast_low --schematic
    tia_op fast_low: dark_code=28, ma_id_ua=192.58, ma_gm_ms=2.8202, ma_gmb_ms=0.66715, mb_gm_ms=3.6247, mb_gmb_ms=0.83728, mb_vsd_v=0.17754, load_margin_fs_mv=-18.596

## dac at fast_low

    signoff sim design/design.toml dac --corner fast_low --samples 0 --out build/record/crossings/dac.fast_low
    dac fast_low: isink_code0_ua=-2.6519, isink_code63_ua=9.5102, isink_lsb_na=194.01, isink_code32_ua=3.5322
    row dac_low, met on the schematic: -2.651928 uA (at most -2) at fast_low
    row dac_high, met on the schematic: 9.510197 uA (at least 6) at fast_low

## comparator at fast_low

    signoff sim design/design.toml comparator --corner fast_low --samples 0 --out build/record/crossings/comparator.fast_low
    comparator fast_low: wrong=0, err_mv=0.03393, t_dec_ns=5.0828, kick_mv=1.286, idd_ua=2.9139, cin_off_ff=7.9518, idd_idle_ua=0.036505, cin_ff=231.19
    row comparator_decision, met on the schematic: 5.08279 ns (at most 10) at fast_low
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_low
    row comparator_input_error, met on the schematic: 0.0339297 mV (at most 2) at fast_low

## startup at fast_low

    signoff sim design/design.toml startup --corner fast_low --samples 0 --out build/record/crossings/startup.fast_low
    startup fast_low: final_out_v=0.96829, final_ref_v=0.96926, final_vbp_v=0.71871, final_vbn_v=0.20316, final_vbn_dac_v=0.55782, settle_us=6.5522, vfwd_v=0.076593
    startup fast_low tramp=1u: final_out_v=0.96829, final_ref_v=0.96926, final_vbp_v=0.71871, final_vbn_v=0.20316, final_vbn_dac_v=0.55782, settle_us=6.5522, vfwd_v=0.076593
    startup fast_low tramp=100u: final_out_v=0.9683, final_ref_v=0.96926, final_vbp_v=0.71871, final_vbn_v=0.20316, final_vbn_dac_v=0.55782, settle_us=11.205, vfwd_v=0.20459
    row startup, met on the schematic: 6.55217 us (at most 10) at fast_low
    row startup_forward_bias, met on the schematic: 0.204591 V (at most 0.35) at fast_low tramp=100u; 2 values from 0.076593 to 0.20459

## tia_overload at fast_low

    signoff sim design/design.toml tia_overload --corner fast_low --samples 0 --out build/record/crossings/tia_overload.fast_low
    tia_overload fast_low: dark_code=28, swing_v=0.56048, ref_shift_mv=4.0371, recovery_mv=0.73731, in_above_vdd_v=0.043959
    row overload_reference_shift, missed on the schematic: 4.03715 mV (at most 3) at fast_low
    row overload_recovery, met on the schematic: 0.737314 mV (at most 2.5) at fast_low
    FAILED (exit 1): v=0.043959
row overload_reference_shift, missed on the schematic: 4.03715 mV (at most 3) at fast_low
row overload_recovery, met on the schematic: 0.737314 mV (at most 2.5) at fast_low
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/tia_overload.fast_low/spec

## supply at fast_low

    signoff sim design/design.toml supply --corner fast_low --samples 0 --out build/record/crossings/supply.fast_low
    supply fast_low cpd=0.5p: dark_code=28, rej_low_db=46.812, rej_10m_db=24.597, rej_out_1k_db=0.06462, rej_low_quiet_db=46.817, rej_10m_quiet_db=7.7766
    supply fast_low cpd=2p: dark_code=28, rej_low_db=46.811, rej_10m_db=21.906, rej_out_1k_db=0.06462, rej_low_quiet_db=37.903, rej_10m_quiet_db=-2.8626
    supply fast_low cpd=3p: dark_code=28, rej_low_db=46.811, rej_10m_db=19.588, rej_out_1k_db=0.064619, rej_low_quiet_db=34.221, rej_10m_quiet_db=-5.7966
    row supply_rejection_low, met on the schematic: 46.8112 dB (at least 30) at fast_low cpd=3p; 3 values from 46.811 to 46.812
    row supply_rejection_10m, met on the schematic: 19.5879 dB (at least 12) at fast_low cpd=3p; 3 values from 19.588 to 24.597

## tia_ac at typ_pass_wcs

    signoff sim design/design.toml tia_ac --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_ac.typ_pass_wcs
    tia_ac typ_pass_wcs: dark_code=28, vf_v=0.23211, out_minus_in_v=-0.0011835, zt100k=13764, zt_dbohm=82.775, bw_mhz=19.892
    row transimpedance, met on the schematic: 82.7747 dBohm (at least 80) at typ_pass_wcs
    row bandwidth, met on the schematic: 19.8924 MHz (at least 10) at typ_pass_wcs
    row bandwidth_stretch, missed on the schematic: 19.8924 MHz (at least 20) at typ_pass_wcs
    row transimpedance_kept, met on the schematic: 82.7747 dBohm (at least 80.5) at typ_pass_wcs
    row bandwidth_kept, met on the schematic: 19.8924 MHz (at least 16.8) at typ_pass_wcs

## tia_loop at typ_pass_wcs

    signoff sim design/design.toml tia_loop --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_loop.typ_pass_wcs
    tia_loop typ_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=24.837, fc_mhz=16.899, pm_deg=61.439
    tia_loop typ_pass_wcs cpd=1p: dark_code=28, t_dc_db=24.837, fc_mhz=14.979, pm_deg=62.451
    tia_loop typ_pass_wcs cpd=2p: dark_code=28, t_dc_db=24.837, fc_mhz=12.286, pm_deg=64.789
    tia_loop typ_pass_wcs cpd=3p: dark_code=28, t_dc_db=24.836, fc_mhz=10.458, pm_deg=67.085
    row phase_margin, met on the schematic: 61.4391 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 61.439 to 67.085

## tia_loop_fs at typ_pass_wcs

    signoff sim design/design.toml tia_loop_fs --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_loop_fs.typ_pass_wcs
    tia_loop_fs typ_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=28.586, fc_mhz=15.784, pm_deg=55.094
    tia_loop_fs typ_pass_wcs cpd=1p: dark_code=28, t_dc_db=28.585, fc_mhz=14.166, pm_deg=56.083
    tia_loop_fs typ_pass_wcs cpd=2p: dark_code=28, t_dc_db=28.584, fc_mhz=11.849, pm_deg=58.33
    tia_loop_fs typ_pass_wcs cpd=3p: dark_code=28, t_dc_db=28.583, fc_mhz=10.237, pm_deg=60.578
    row phase_margin_full_scale, met on the schematic: 55.0944 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 55.094 to 60.578

## tia_step at typ_pass_wcs

    signoff sim design/design.toml tia_step --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_step.typ_pass_wcs
    tia_step typ_pass_wcs cpd=0.5p: dark_code=28, step_rest_mv=13.78, overshoot_rest_pct=10.916, pm_rest_deg=57.565, step_fs_mv=13.795, overshoot_fs_pct=15.017, pm_fs_deg=53.155, pm_deg=53.155
    tia_step typ_pass_wcs cpd=1p: dark_code=28, step_rest_mv=13.78, overshoot_rest_pct=10.072, pm_rest_deg=58.511, step_fs_mv=13.795, overshoot_fs_pct=14.111, pm_fs_deg=54.104, pm_deg=54.104
    tia_step typ_pass_wcs cpd=2p: dark_code=28, step_rest_mv=13.78, overshoot_rest_pct=8.1571, pm_rest_deg=60.721, step_fs_mv=13.795, overshoot_fs_pct=12.101, pm_fs_deg=56.26, pm_deg=56.26
    tia_step typ_pass_wcs cpd=3p: dark_code=28, step_rest_mv=13.78, overshoot_rest_pct=6.3398, pm_rest_deg=62.918, step_fs_mv=13.796, overshoot_fs_pct=10.154, pm_fs_deg=58.419, pm_deg=58.419
    row whole_loop_margin, met on the schematic: 53.1547 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 53.155 to 58.419

## replica_loop at typ_pass_wcs

    signoff sim design/design.toml replica_loop --corner typ_pass_wcs --samples 0 --out build/record/crossings/replica_loop.typ_pass_wcs
    replica_loop typ_pass_wcs: dark_code=28, t_dc_db=25.038, fc_mhz=1.9023, pm_deg=61.284
    row replica_phase_margin, met on the schematic: 61.284 deg (at least 45) at typ_pass_wcs

## tia_noise at typ_pass_wcs

    signoff sim design/design.toml tia_noise --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_noise.typ_pass_wcs
    tia_noise typ_pass_wcs: dark_code=28, in_pa=3.1534, contrib_rss_pa=3.1534, in_10k_pa=9.235, in_100k_pa=3.9546, in_10m_pa=4.1207, in_band_pa=4.1207, in_rms_na=10.459, contrib_1_pa=1.1825, contrib_2_pa=1.1619, contrib_3_pa=1.1619, contrib_4_pa=1.1165, contrib_5_pa=0.90872, contrib_100k_1_pa=1.701, contrib_100k_2_pa=1.4863, contrib_100k_3_pa=1.2146
    row noise, met on the schematic: 3.15345 pA/rtHz (at most 5) at typ_pass_wcs
    row noise_stretch, missed on the schematic: 3.15345 pA/rtHz (at most 3) at typ_pass_wcs
    row noise_band, met on the schematic: 4.1207 pA/rtHz (at most 5) at typ_pass_wcs

## tia_pulse at typ_pass_wcs

    signoff sim design/design.toml tia_pulse --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_pulse.typ_pass_wcs
    tia_pulse typ_pass_wcs: dark_code=28, swing_v=0.41771, memory_mv=0.66197, memory_5us_mv=0.31007
    row pulse_memory, met on the schematic: 0.661969 mV (at most 2.5) at typ_pass_wcs

## tia_fwd at typ_pass_wcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_fwd.typ_pass_wcs
    tia_fwd typ_pass_wcs: dark_code=28, out_fs_v=0.54894, zt_fs_kohm=13.926, zt_top_kohm=13.843, vfwd_rest_v=0.28031, vfwd_v=0.28044
    tia_fwd typ_pass_wcs temp=85: dark_code=28, out_fs_v=0.52631, zt_fs_kohm=14.098, zt_top_kohm=13.739, vfwd_rest_v=0.29419, vfwd_v=0.29435
    tia_fwd typ_pass_wcs vdd=1.0: dark_code=28, out_fs_v=0.35251, zt_fs_kohm=13.856, zt_top_kohm=13.491, vfwd_rest_v=0.27805, vfwd_v=0.27818
    row forward_bias, met on the schematic: 0.280441 V (at most 0.35) at typ_pass_wcs
    row full_scale_slow_hot, met on the schematic: 13.7391 kohm (at least 10) at typ_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 13.4912 kohm (at least 10) at typ_pass_wcs vdd=1.0

## tia_op at typ_pass_wcs

    signoff sim design/design.toml tia_op --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_op.typ_pass_wcs --schematic
    tia_op typ_pass_wcs: dark_code=28, ma_id_ua=178.85, ma_gm_ms=3.0704, ma_gmb_ms=0.66049, mb_gm_ms=3.9699, mb_gmb_ms=0.84425, mb_vsd_v=0.20581, load_margin_fs_mv=143.94

## dac at typ_pass_wcs

    signoff sim design/design.toml dac --corner typ_pass_wcs --samples 0 --out build/record/crossings/dac.typ_pass_wcs
    dac typ_pass_wcs: isink_code0_ua=-2.5116, isink_code63_ua=9.6591, isink_lsb_na=194.52, isink_code32_ua=3.6796
    row dac_low, met on the schematic: -2.511588 uA (at most -2) at typ_pass_wcs
    row dac_high, met on the schematic: 9.65914 uA (at least 6) at typ_pass_wcs

## comparator at typ_pass_wcs

    signoff sim design/design.toml comparator --corner typ_pass_wcs --samples 0 --out build/record/crossings/comparator.typ_pass_wcs
    comparator typ_pass_wcs: wrong=0, err_mv=0.048799, t_dec_ns=4.0662, kick_mv=1.538, idd_ua=3.2874, cin_off_ff=6.6011, idd_idle_ua=0.0011259, cin_ff=273.36
    row comparator_decision, met on the schematic: 4.06615 ns (at most 10) at typ_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_wcs
    row comparator_input_error, met on the schematic: 0.0487986 mV (at most 2) at typ_pass_wcs

## startup at typ_pass_wcs

    signoff sim design/design.toml startup --corner typ_pass_wcs --samples 0 --out build/record/crossings/startup.typ_pass_wcs
    startup typ_pass_wcs: final_out_v=1.1706, final_ref_v=1.1716, final_vbp_v=0.83133, final_vbn_v=0.2722, final_vbn_dac_v=0.57234, settle_us=6.7699, vfwd_v=0.11565
    startup typ_pass_wcs tramp=1u: final_out_v=1.1706, final_ref_v=1.1716, final_vbp_v=0.83133, final_vbn_v=0.2722, final_vbn_dac_v=0.57234, settle_us=6.7699, vfwd_v=0.11565
    startup typ_pass_wcs tramp=100u: final_out_v=1.1706, final_ref_v=1.1716, final_vbp_v=0.83133, final_vbn_v=0.2722, final_vbn_dac_v=0.57234, settle_us=11.005, vfwd_v=0.37178
    row startup, met on the schematic: 6.76986 us (at most 10) at typ_pass_wcs
    row startup_forward_bias, missed on the schematic: 0.37178 V (at most 0.35) at typ_pass_wcs tramp=100u; 2 values from 0.11565 to 0.37178, 1 outside
    FAILED (exit 1): 6986 us (at most 10) at typ_pass_wcs
row startup_forward_bias, missed on the schematic: 0.37178 V (at most 0.35) at typ_pass_wcs tramp=100u; 2 values from 0.11565 to 0.37178, 1 outside
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/startup.typ_pass_wcs/spec

## tia_overload at typ_pass_wcs

    signoff sim design/design.toml tia_overload --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_overload.typ_pass_wcs
    tia_overload typ_pass_wcs: dark_code=28, swing_v=0.72281, ref_shift_mv=3.0247, recovery_mv=0.54387, in_above_vdd_v=0.02411
    row overload_reference_shift, missed on the schematic: 3.02468 mV (at most 3) at typ_pass_wcs
    row overload_recovery, met on the schematic: 0.543866 mV (at most 2.5) at typ_pass_wcs
    FAILED (exit 1): ow overload_reference_shift, missed on the schematic: 3.02468 mV (at most 3) at typ_pass_wcs
row overload_recovery, met on the schematic: 0.543866 mV (at most 2.5) at typ_pass_wcs
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/tia_overload.typ_pass_wcs/spec

## supply at typ_pass_wcs

    signoff sim design/design.toml supply --corner typ_pass_wcs --samples 0 --out build/record/crossings/supply.typ_pass_wcs
    supply typ_pass_wcs cpd=0.5p: dark_code=28, rej_low_db=49.793, rej_10m_db=20.583, rej_out_1k_db=0.069379, rej_low_quiet_db=53.028, rej_10m_quiet_db=6.8404
    supply typ_pass_wcs cpd=2p: dark_code=28, rej_low_db=49.219, rej_10m_db=34.877, rej_out_1k_db=0.069378, rej_low_quiet_db=37.091, rej_10m_quiet_db=-4.8396
    supply typ_pass_wcs cpd=3p: dark_code=28, rej_low_db=48.856, rej_10m_db=28.489, rej_out_1k_db=0.069378, rej_low_quiet_db=32.964, rej_10m_quiet_db=-7.9468
    row supply_rejection_low, met on the schematic: 48.8558 dB (at least 30) at typ_pass_wcs cpd=3p; 3 values from 48.856 to 49.793
    row supply_rejection_10m, met on the schematic: 20.5832 dB (at least 12) at typ_pass_wcs cpd=0.5p; 3 values from 20.583 to 34.877

## tia_ac at typ_pass_bcs

    signoff sim design/design.toml tia_ac --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_ac.typ_pass_bcs
    tia_ac typ_pass_bcs: dark_code=27, vf_v=0.18335, out_minus_in_v=-0.0024512, zt100k=10673, zt_dbohm=80.565, bw_mhz=19.294
    row transimpedance, met on the schematic: 80.5653 dBohm (at least 80) at typ_pass_bcs
    row bandwidth, met on the schematic: 19.294 MHz (at least 10) at typ_pass_bcs
    row bandwidth_stretch, missed on the schematic: 19.294 MHz (at least 20) at typ_pass_bcs
    row transimpedance_kept, met on the schematic: 80.5653 dBohm (at least 80.5) at typ_pass_bcs
    row bandwidth_kept, met on the schematic: 19.294 MHz (at least 16.8) at typ_pass_bcs

## tia_loop at typ_pass_bcs

    signoff sim design/design.toml tia_loop --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_loop.typ_pass_bcs
    tia_loop typ_pass_bcs cpd=0.5p: dark_code=27, t_dc_db=21.03, fc_mhz=16.446, pm_deg=67.096
    tia_loop typ_pass_bcs cpd=1p: dark_code=27, t_dc_db=21.03, fc_mhz=14.554, pm_deg=68.534
    tia_loop typ_pass_bcs cpd=2p: dark_code=27, t_dc_db=21.03, fc_mhz=11.871, pm_deg=71.318
    tia_loop typ_pass_bcs cpd=3p: dark_code=27, t_dc_db=21.03, fc_mhz=10.035, pm_deg=73.767
    row phase_margin, met on the schematic: 67.0955 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 67.096 to 73.767

## tia_loop_fs at typ_pass_bcs

    signoff sim design/design.toml tia_loop_fs --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_loop_fs.typ_pass_bcs
    tia_loop_fs typ_pass_bcs cpd=0.5p: dark_code=27, t_dc_db=26.003, fc_mhz=15.495, pm_deg=58.808
    tia_loop_fs typ_pass_bcs cpd=1p: dark_code=27, t_dc_db=26.003, fc_mhz=14.004, pm_deg=60.003
    tia_loop_fs typ_pass_bcs cpd=2p: dark_code=27, t_dc_db=26.002, fc_mhz=11.8, pm_deg=62.452
    tia_loop_fs typ_pass_bcs cpd=3p: dark_code=27, t_dc_db=26.001, fc_mhz=10.226, pm_deg=64.761
    row phase_margin_full_scale, met on the schematic: 58.8081 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 58.808 to 64.761

## tia_step at typ_pass_bcs

    signoff sim design/design.toml tia_step --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_step.typ_pass_bcs
    tia_step typ_pass_bcs cpd=0.5p: dark_code=27, step_rest_mv=10.704, overshoot_rest_pct=7.8946, pm_rest_deg=61.032, step_fs_mv=10.835, overshoot_fs_pct=12.226, pm_fs_deg=56.123, pm_deg=56.123
    tia_step typ_pass_bcs cpd=1p: dark_code=27, step_rest_mv=10.704, overshoot_rest_pct=6.7861, pm_rest_deg=62.367, step_fs_mv=10.835, overshoot_fs_pct=11.188, pm_fs_deg=57.263, pm_deg=57.263
    tia_step typ_pass_bcs cpd=2p: dark_code=27, step_rest_mv=10.704, overshoot_rest_pct=4.7119, pm_rest_deg=65.006, step_fs_mv=10.835, overshoot_fs_pct=9.1162, pm_fs_deg=59.603, pm_deg=59.603
    tia_step typ_pass_bcs cpd=3p: dark_code=27, step_rest_mv=10.705, overshoot_rest_pct=3.012, pm_rest_deg=67.391, step_fs_mv=10.835, overshoot_fs_pct=7.2343, pm_fs_deg=61.822, pm_deg=61.822
    row whole_loop_margin, met on the schematic: 56.1235 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 56.123 to 61.822

## replica_loop at typ_pass_bcs

    signoff sim design/design.toml replica_loop --corner typ_pass_bcs --samples 0 --out build/record/crossings/replica_loop.typ_pass_bcs
    replica_loop typ_pass_bcs: dark_code=27, t_dc_db=21.572, fc_mhz=2.2885, pm_deg=66.252
    row replica_phase_margin, met on the schematic: 66.2524 deg (at least 45) at typ_pass_bcs

## tia_noise at typ_pass_bcs

    signoff sim design/design.toml tia_noise --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_noise.typ_pass_bcs
    tia_noise typ_pass_bcs: dark_code=27, in_pa=3.6997, contrib_rss_pa=3.6997, in_10k_pa=11.892, in_100k_pa=4.9136, in_10m_pa=4.6557, in_band_pa=4.9136, in_rms_na=12.337, contrib_1_pa=1.4497, contrib_2_pa=1.2925, contrib_3_pa=1.2924, contrib_4_pa=1.2695, contrib_5_pa=1.1261, contrib_100k_1_pa=2.1926, contrib_100k_2_pa=1.9801, contrib_100k_3_pa=1.6014
    row noise, met on the schematic: 3.69965 pA/rtHz (at most 5) at typ_pass_bcs
    row noise_stretch, missed on the schematic: 3.69965 pA/rtHz (at most 3) at typ_pass_bcs
    row noise_band, met on the schematic: 4.91362 pA/rtHz (at most 5) at typ_pass_bcs

## tia_pulse at typ_pass_bcs

    signoff sim design/design.toml tia_pulse --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_pulse.typ_pass_bcs
    tia_pulse typ_pass_bcs: dark_code=27, swing_v=0.32765, memory_mv=0.53676, memory_5us_mv=0.23255
    row pulse_memory, met on the schematic: 0.536758 mV (at most 2.5) at typ_pass_bcs

## tia_fwd at typ_pass_bcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_fwd.typ_pass_bcs
    tia_fwd typ_pass_bcs: dark_code=27, out_fs_v=0.68652, zt_fs_kohm=10.923, zt_top_kohm=10.87, vfwd_rest_v=0.22967, vfwd_v=0.2298
    tia_fwd typ_pass_bcs temp=85: dark_code=27, out_fs_v=0.66708, zt_fs_kohm=11.083, zt_top_kohm=10.966, vfwd_rest_v=0.24112, vfwd_v=0.24128
    tia_fwd typ_pass_bcs vdd=1.0: dark_code=28, out_fs_v=0.49077, zt_fs_kohm=10.885, zt_top_kohm=10.808, vfwd_rest_v=0.22788, vfwd_v=0.22799
    row forward_bias, met on the schematic: 0.229797 V (at most 0.35) at typ_pass_bcs
    row full_scale_slow_hot, met on the schematic: 10.9665 kohm (at least 10) at typ_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 10.8083 kohm (at least 10) at typ_pass_bcs vdd=1.0

## tia_op at typ_pass_bcs

    signoff sim design/design.toml tia_op --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_op.typ_pass_bcs --schematic
    tia_op typ_pass_bcs: dark_code=27, ma_id_ua=178.96, ma_gm_ms=3.0568, ma_gmb_ms=0.63349, mb_gm_ms=3.9385, mb_gmb_ms=0.80944, mb_vsd_v=0.15869, load_margin_fs_mv=161.48

## dac at typ_pass_bcs

    signoff sim design/design.toml dac --corner typ_pass_bcs --samples 0 --out build/record/crossings/dac.typ_pass_bcs
    dac typ_pass_bcs: isink_code0_ua=-2.5129, isink_code63_ua=9.7182, isink_lsb_na=195.47, isink_code32_ua=3.7089
    row dac_low, met on the schematic: -2.51291 uA (at most -2) at typ_pass_bcs
    row dac_high, met on the schematic: 9.718217 uA (at least 6) at typ_pass_bcs

## comparator at typ_pass_bcs

    signoff sim design/design.toml comparator --corner typ_pass_bcs --samples 0 --out build/record/crossings/comparator.typ_pass_bcs
    comparator typ_pass_bcs: wrong=0, err_mv=0.029555, t_dec_ns=3.9962, kick_mv=1.6864, idd_ua=3.2142, cin_off_ff=6.5977, idd_idle_ua=0.0011262, cin_ff=230.16
    row comparator_decision, met on the schematic: 3.99617 ns (at most 10) at typ_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_bcs
    row comparator_input_error, met on the schematic: 0.0295547 mV (at most 2) at typ_pass_bcs

## startup at typ_pass_bcs

    signoff sim design/design.toml startup --corner typ_pass_bcs --samples 0 --out build/record/crossings/startup.typ_pass_bcs
    startup typ_pass_bcs: final_out_v=1.1724, final_ref_v=1.1733, final_vbp_v=0.82044, final_vbn_v=0.2722, final_vbn_dac_v=0.57235, settle_us=6.0254, vfwd_v=0.10457
    startup typ_pass_bcs tramp=1u: final_out_v=1.1724, final_ref_v=1.1733, final_vbp_v=0.82044, final_vbn_v=0.2722, final_vbn_dac_v=0.57235, settle_us=6.0254, vfwd_v=0.10457
    startup typ_pass_bcs tramp=100u: final_out_v=1.1724, final_ref_v=1.1733, final_vbp_v=0.82044, final_vbn_v=0.2722, final_vbn_dac_v=0.57235, settle_us=10.825, vfwd_v=0.36754
    row startup, met on the schematic: 6.0254 us (at most 10) at typ_pass_bcs
    row startup_forward_bias, missed on the schematic: 0.367535 V (at most 0.35) at typ_pass_bcs tramp=100u; 2 values from 0.10457 to 0.36754, 1 outside
    FAILED (exit 1): 254 us (at most 10) at typ_pass_bcs
row startup_forward_bias, missed on the schematic: 0.367535 V (at most 0.35) at typ_pass_bcs tramp=100u; 2 values from 0.10457 to 0.36754, 1 outside
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/startup.typ_pass_bcs/spec

## tia_overload at typ_pass_bcs

    signoff sim design/design.toml tia_overload --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_overload.typ_pass_bcs
    tia_overload typ_pass_bcs: dark_code=27, swing_v=0.65155, ref_shift_mv=1.7181, recovery_mv=0.4651, in_above_vdd_v=0.05804
    row overload_reference_shift, met on the schematic: 1.71805 mV (at most 3) at typ_pass_bcs
    row overload_recovery, met on the schematic: 0.465104 mV (at most 2.5) at typ_pass_bcs

## supply at typ_pass_bcs

    signoff sim design/design.toml supply --corner typ_pass_bcs --samples 0 --out build/record/crossings/supply.typ_pass_bcs
    supply typ_pass_bcs cpd=0.5p: dark_code=27, rej_low_db=54.059, rej_10m_db=39.374, rej_out_1k_db=0.051528, rej_low_quiet_db=54.852, rej_10m_quiet_db=9.1167
    supply typ_pass_bcs cpd=2p: dark_code=27, rej_low_db=53.442, rej_10m_db=25.588, rej_out_1k_db=0.051527, rej_low_quiet_db=38.769, rej_10m_quiet_db=-2.2816
    supply typ_pass_bcs cpd=3p: dark_code=27, rej_low_db=53.049, rej_10m_db=21.405, rej_out_1k_db=0.051527, rej_low_quiet_db=34.839, rej_10m_quiet_db=-5.268
    row supply_rejection_low, met on the schematic: 53.0487 dB (at least 30) at typ_pass_bcs cpd=3p; 3 values from 53.049 to 54.059
    row supply_rejection_10m, met on the schematic: 21.4054 dB (at least 12) at typ_pass_bcs cpd=3p; 3 values from 21.405 to 39.374

## tia_ac at slow_pass_bcs

    signoff sim design/design.toml tia_ac --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_ac.slow_pass_bcs
    tia_ac slow_pass_bcs: dark_code=28, vf_v=0.17027, out_minus_in_v=-0.00095206, zt100k=10620, zt_dbohm=80.523, bw_mhz=20.077
    row transimpedance, met on the schematic: 80.5229 dBohm (at least 80) at slow_pass_bcs
    row bandwidth, met on the schematic: 20.0773 MHz (at least 10) at slow_pass_bcs
    row bandwidth_stretch, met on the schematic: 20.0773 MHz (at least 20) at slow_pass_bcs
    row transimpedance_kept, met on the schematic: 80.5229 dBohm (at least 80.5) at slow_pass_bcs
    row bandwidth_kept, met on the schematic: 20.0773 MHz (at least 16.8) at slow_pass_bcs

## tia_loop at slow_pass_bcs

    signoff sim design/design.toml tia_loop --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_loop.slow_pass_bcs
    tia_loop slow_pass_bcs cpd=0.5p: dark_code=28, t_dc_db=21.114, fc_mhz=17.23, pm_deg=66.826
    tia_loop slow_pass_bcs cpd=1p: dark_code=28, t_dc_db=21.114, fc_mhz=15.187, pm_deg=68.255
    tia_loop slow_pass_bcs cpd=2p: dark_code=28, t_dc_db=21.114, fc_mhz=12.319, pm_deg=71.065
    tia_loop slow_pass_bcs cpd=3p: dark_code=28, t_dc_db=21.114, fc_mhz=10.379, pm_deg=73.548
    row phase_margin, met on the schematic: 66.8259 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 66.826 to 73.548

## tia_loop_fs at slow_pass_bcs

    signoff sim design/design.toml tia_loop_fs --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_loop_fs.slow_pass_bcs
    tia_loop_fs slow_pass_bcs cpd=0.5p: dark_code=28, t_dc_db=26.081, fc_mhz=16.072, pm_deg=58.483
    tia_loop_fs slow_pass_bcs cpd=1p: dark_code=28, t_dc_db=26.081, fc_mhz=14.511, pm_deg=59.657
    tia_loop_fs slow_pass_bcs cpd=2p: dark_code=28, t_dc_db=26.08, fc_mhz=12.214, pm_deg=62.083
    tia_loop_fs slow_pass_bcs cpd=3p: dark_code=28, t_dc_db=26.079, fc_mhz=10.581, pm_deg=64.384
    row phase_margin_full_scale, met on the schematic: 58.4825 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 58.483 to 64.384

## tia_step at slow_pass_bcs

    signoff sim design/design.toml tia_step --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_step.slow_pass_bcs
    tia_step slow_pass_bcs cpd=0.5p: dark_code=28, step_rest_mv=10.648, overshoot_rest_pct=7.9347, pm_rest_deg=60.984, step_fs_mv=10.802, overshoot_fs_pct=12.402, pm_fs_deg=55.932, pm_deg=55.932
    tia_step slow_pass_bcs cpd=1p: dark_code=28, step_rest_mv=10.648, overshoot_rest_pct=6.829, pm_rest_deg=62.315, step_fs_mv=10.802, overshoot_fs_pct=11.38, pm_fs_deg=57.051, pm_deg=57.051
    tia_step slow_pass_bcs cpd=2p: dark_code=28, step_rest_mv=10.648, overshoot_rest_pct=4.7305, pm_rest_deg=64.981, step_fs_mv=10.802, overshoot_fs_pct=9.3188, pm_fs_deg=59.37, pm_deg=59.37
    tia_step slow_pass_bcs cpd=3p: dark_code=28, step_rest_mv=10.648, overshoot_rest_pct=3.0044, pm_rest_deg=67.402, step_fs_mv=10.802, overshoot_fs_pct=7.434, pm_fs_deg=61.582, pm_deg=61.582
    row whole_loop_margin, met on the schematic: 55.9322 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 55.932 to 61.582

## replica_loop at slow_pass_bcs

    signoff sim design/design.toml replica_loop --corner slow_pass_bcs --samples 0 --out build/record/crossings/replica_loop.slow_pass_bcs
    replica_loop slow_pass_bcs: dark_code=28, t_dc_db=21.575, fc_mhz=2.3653, pm_deg=65.902
    row replica_phase_margin, met on the schematic: 65.902 deg (at least 45) at slow_pass_bcs

## tia_noise at slow_pass_bcs

    signoff sim design/design.toml tia_noise --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_noise.slow_pass_bcs
    tia_noise slow_pass_bcs: dark_code=28, in_pa=3.3835, contrib_rss_pa=3.3835, in_10k_pa=12.156, in_100k_pa=4.766, in_10m_pa=4.1138, in_band_pa=4.766, in_rms_na=11.181, contrib_1_pa=1.4398, contrib_2_pa=1.1395, contrib_3_pa=1.1394, contrib_4_pa=1.1186, contrib_5_pa=1.0399, contrib_100k_1_pa=2.4421, contrib_100k_2_pa=1.7665, contrib_100k_3_pa=1.6957
    row noise, met on the schematic: 3.38352 pA/rtHz (at most 5) at slow_pass_bcs
    row noise_stretch, missed on the schematic: 3.38352 pA/rtHz (at most 3) at slow_pass_bcs
    row noise_band, met on the schematic: 4.76601 pA/rtHz (at most 5) at slow_pass_bcs

## tia_pulse at slow_pass_bcs

    signoff sim design/design.toml tia_pulse --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_pulse.slow_pass_bcs
    tia_pulse slow_pass_bcs: dark_code=28, swing_v=0.32601, memory_mv=0.50014, memory_5us_mv=0.24264
    row pulse_memory, met on the schematic: 0.500137 mV (at most 2.5) at slow_pass_bcs

## tia_fwd at slow_pass_bcs

    signoff sim design/design.toml tia_fwd --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_fwd.slow_pass_bcs
    tia_fwd slow_pass_bcs: dark_code=28, out_fs_v=0.50275, zt_fs_kohm=10.868, zt_top_kohm=10.835, vfwd_rest_v=0.22232, vfwd_v=0.22236
    tia_fwd slow_pass_bcs temp=85: dark_code=27, out_fs_v=0.47981, zt_fs_kohm=10.931, zt_top_kohm=10.737, vfwd_rest_v=0.23332, vfwd_v=0.23346
    tia_fwd slow_pass_bcs vdd=1.0: dark_code=28, out_fs_v=0.50275, zt_fs_kohm=10.868, zt_top_kohm=10.835, vfwd_rest_v=0.22232, vfwd_v=0.22236
    row forward_bias, met on the schematic: 0.222363 V (at most 0.35) at slow_pass_bcs
    row full_scale_slow_hot, met on the schematic: 10.7371 kohm (at least 10) at slow_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 10.8345 kohm (at least 10) at slow_pass_bcs vdd=1.0

## tia_op at slow_pass_bcs

    signoff sim design/design.toml tia_op --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_op.slow_pass_bcs --schematic
    tia_op slow_pass_bcs: dark_code=28, ma_id_ua=168.96, ma_gm_ms=3.607, ma_gmb_ms=0.67091, mb_gm_ms=4.5786, mb_gmb_ms=0.85554, mb_vsd_v=0.14405, load_margin_fs_mv=97.43

## dac at slow_pass_bcs

    signoff sim design/design.toml dac --corner slow_pass_bcs --samples 0 --out build/record/crossings/dac.slow_pass_bcs
    dac slow_pass_bcs: isink_code0_ua=-2.4467, isink_code63_ua=9.512, isink_lsb_na=191.06, isink_code32_ua=3.6391
    row dac_low, met on the schematic: -2.446677 uA (at most -2) at slow_pass_bcs
    row dac_high, met on the schematic: 9.511977 uA (at least 6) at slow_pass_bcs

## comparator at slow_pass_bcs

    signoff sim design/design.toml comparator --corner slow_pass_bcs --samples 0 --out build/record/crossings/comparator.slow_pass_bcs
    comparator slow_pass_bcs: wrong=0, err_mv=0.1371, t_dec_ns=6.1896, kick_mv=1.5877, idd_ua=2.3373, cin_off_ff=6.5332, idd_idle_ua=7.5757e-05, cin_ff=229.22
    row comparator_decision, met on the schematic: 6.1896 ns (at most 10) at slow_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_pass_bcs
    row comparator_input_error, met on the schematic: 0.137097 mV (at most 2) at slow_pass_bcs

## startup at slow_pass_bcs

    signoff sim design/design.toml startup --corner slow_pass_bcs --samples 0 --out build/record/crossings/startup.slow_pass_bcs
    startup slow_pass_bcs: final_out_v=0.96529, final_ref_v=0.96704, final_vbp_v=0.52933, final_vbn_v=0.34768, final_vbn_dac_v=0.59399, settle_us=6.4542, vfwd_v=0.11757
    startup slow_pass_bcs tramp=1u: final_out_v=0.96529, final_ref_v=0.96704, final_vbp_v=0.52933, final_vbn_v=0.34768, final_vbn_dac_v=0.59399, settle_us=6.4542, vfwd_v=0.11757
    startup slow_pass_bcs tramp=100u: final_out_v=0.96529, final_ref_v=0.96704, final_vbp_v=0.52933, final_vbn_v=0.34768, final_vbn_dac_v=0.59399, settle_us=10.581, vfwd_v=0.46938
    row startup, met on the schematic: 6.45415 us (at most 10) at slow_pass_bcs
    row startup_forward_bias, missed on the schematic: 0.469379 V (at most 0.35) at slow_pass_bcs tramp=100u; 2 values from 0.11757 to 0.46938, 1 outside
    FAILED (exit 1):  us (at most 10) at slow_pass_bcs
row startup_forward_bias, missed on the schematic: 0.469379 V (at most 0.35) at slow_pass_bcs tramp=100u; 2 values from 0.11757 to 0.46938, 1 outside
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/startup.slow_pass_bcs/spec

## tia_overload at slow_pass_bcs

    signoff sim design/design.toml tia_overload --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_overload.slow_pass_bcs
    tia_overload slow_pass_bcs: dark_code=28, swing_v=0.66231, ref_shift_mv=3.15, recovery_mv=0.46295, in_above_vdd_v=0.073152
    row overload_reference_shift, missed on the schematic: 3.15001 mV (at most 3) at slow_pass_bcs
    row overload_recovery, met on the schematic: 0.462947 mV (at most 2.5) at slow_pass_bcs
    FAILED (exit 1): overload_reference_shift, missed on the schematic: 3.15001 mV (at most 3) at slow_pass_bcs
row overload_recovery, met on the schematic: 0.462947 mV (at most 2.5) at slow_pass_bcs
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/crossings/tia_overload.slow_pass_bcs/spec

## supply at slow_pass_bcs

    signoff sim design/design.toml supply --corner slow_pass_bcs --samples 0 --out build/record/crossings/supply.slow_pass_bcs
    supply slow_pass_bcs cpd=0.5p: dark_code=28, rej_low_db=48.137, rej_10m_db=38.213, rej_out_1k_db=-0.010664, rej_low_quiet_db=48.141, rej_10m_quiet_db=9.0953
    supply slow_pass_bcs cpd=2p: dark_code=28, rej_low_db=48.137, rej_10m_db=25.515, rej_out_1k_db=-0.010665, rej_low_quiet_db=38.62, rej_10m_quiet_db=-2.2967
    supply slow_pass_bcs cpd=3p: dark_code=28, rej_low_db=48.137, rej_10m_db=21.473, rej_out_1k_db=-0.010666, rej_low_quiet_db=34.802, rej_10m_quiet_db=-5.3103
    row supply_rejection_low, met on the schematic: 48.1366 dB (at least 30) at slow_pass_bcs cpd=3p; 3 values from 48.137 to 48.137
    row supply_rejection_10m, met on the schematic: 21.4734 dB (at least 12) at slow_pass_bcs cpd=3p; 3 values from 21.473 to 38.213

## tia_ac at fast_pass_wcs

    signoff sim design/design.toml tia_ac --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_ac.fast_pass_wcs
    tia_ac fast_pass_wcs: dark_code=29, vf_v=0.25919, out_minus_in_v=-0.0014356, zt100k=14123, zt_dbohm=82.999, bw_mhz=21
    row transimpedance, met on the schematic: 82.9985 dBohm (at least 80) at fast_pass_wcs
    row bandwidth, met on the schematic: 20.9999 MHz (at least 10) at fast_pass_wcs
    row bandwidth_stretch, met on the schematic: 20.9999 MHz (at least 20) at fast_pass_wcs
    row transimpedance_kept, met on the schematic: 82.9985 dBohm (at least 80.5) at fast_pass_wcs
    row bandwidth_kept, met on the schematic: 20.9999 MHz (at least 16.8) at fast_pass_wcs

## tia_loop at fast_pass_wcs

    signoff sim design/design.toml tia_loop --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_loop.fast_pass_wcs
    tia_loop fast_pass_wcs cpd=0.5p: dark_code=29, t_dc_db=26.07, fc_mhz=17.621, pm_deg=59.616
    tia_loop fast_pass_wcs cpd=1p: dark_code=29, t_dc_db=26.069, fc_mhz=15.702, pm_deg=60.478
    tia_loop fast_pass_wcs cpd=2p: dark_code=29, t_dc_db=26.069, fc_mhz=12.991, pm_deg=62.591
    tia_loop fast_pass_wcs cpd=3p: dark_code=29, t_dc_db=26.068, fc_mhz=11.133, pm_deg=64.75
    row phase_margin, met on the schematic: 59.6163 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 59.616 to 64.75

## tia_loop_fs at fast_pass_wcs

    signoff sim design/design.toml tia_loop_fs --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_loop_fs.fast_pass_wcs
    tia_loop_fs fast_pass_wcs cpd=0.5p: dark_code=29, t_dc_db=25.294, fc_mhz=16.73, pm_deg=54.662
    tia_loop_fs fast_pass_wcs cpd=1p: dark_code=29, t_dc_db=25.294, fc_mhz=15.018, pm_deg=55.623
    tia_loop_fs fast_pass_wcs cpd=2p: dark_code=29, t_dc_db=25.293, fc_mhz=12.57, pm_deg=57.85
    tia_loop_fs fast_pass_wcs cpd=3p: dark_code=29, t_dc_db=25.293, fc_mhz=10.869, pm_deg=60.107
    row phase_margin_full_scale, met on the schematic: 54.6624 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 54.662 to 60.107

## tia_step at fast_pass_wcs

    signoff sim design/design.toml tia_step --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_step.fast_pass_wcs
    tia_step fast_pass_wcs cpd=0.5p: dark_code=29, step_rest_mv=14.135, overshoot_rest_pct=12.135, pm_rest_deg=56.223, step_fs_mv=13.87, overshoot_fs_pct=16.32, pm_fs_deg=51.811, pm_deg=51.811
    tia_step fast_pass_wcs cpd=1p: dark_code=29, step_rest_mv=14.136, overshoot_rest_pct=11.396, pm_rest_deg=57.032, step_fs_mv=13.87, overshoot_fs_pct=15.442, pm_fs_deg=52.713, pm_deg=52.713
    tia_step fast_pass_wcs cpd=2p: dark_code=29, step_rest_mv=14.136, overshoot_rest_pct=9.6121, pm_rest_deg=59.034, step_fs_mv=13.87, overshoot_fs_pct=13.449, pm_fs_deg=54.806, pm_deg=54.806
    tia_step fast_pass_wcs cpd=3p: dark_code=29, step_rest_mv=14.136, overshoot_rest_pct=7.8388, pm_rest_deg=61.098, step_fs_mv=13.87, overshoot_fs_pct=11.488, pm_fs_deg=56.931, pm_deg=56.931
    row whole_loop_margin, met on the schematic: 51.8106 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 51.811 to 56.931

## replica_loop at fast_pass_wcs

    signoff sim design/design.toml replica_loop --corner fast_pass_wcs --samples 0 --out build/record/crossings/replica_loop.fast_pass_wcs
    replica_loop fast_pass_wcs: dark_code=29, t_dc_db=26.3, fc_mhz=1.9929, pm_deg=59.335
    row replica_phase_margin, met on the schematic: 59.3349 deg (at least 45) at fast_pass_wcs

## tia_noise at fast_pass_wcs

    signoff sim design/design.toml tia_noise --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_noise.fast_pass_wcs
    tia_noise fast_pass_wcs: dark_code=29, in_pa=3.2319, contrib_rss_pa=3.2319, in_10k_pa=8.5276, in_100k_pa=3.8753, in_10m_pa=4.1571, in_band_pa=4.1571, in_rms_na=10.685, contrib_1_pa=1.2604, contrib_2_pa=1.2604, contrib_3_pa=1.2046, contrib_4_pa=1.12, contrib_5_pa=0.87861, contrib_100k_1_pa=1.4848, contrib_100k_2_pa=1.476, contrib_100k_3_pa=1.2047
    row noise, met on the schematic: 3.23195 pA/rtHz (at most 5) at fast_pass_wcs
    row noise_stretch, missed on the schematic: 3.23195 pA/rtHz (at most 3) at fast_pass_wcs
    row noise_band, met on the schematic: 4.15709 pA/rtHz (at most 5) at fast_pass_wcs

## tia_pulse at fast_pass_wcs

    signoff sim design/design.toml tia_pulse --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_pulse.fast_pass_wcs
    tia_pulse fast_pass_wcs: dark_code=29, swing_v=0.42686, memory_mv=0.67539, memory_5us_mv=0.29895
    row pulse_memory, met on the schematic: 0.675391 mV (at most 2.5) at fast_pass_wcs

## tia_fwd at fast_pass_wcs

    signoff sim design/design.toml tia_fwd --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_fwd.fast_pass_wcs
    tia_fwd fast_pass_wcs: dark_code=29, out_fs_v=0.63245, zt_fs_kohm=14.231, zt_top_kohm=13.96, vfwd_rest_v=0.30266, vfwd_v=0.30284
    tia_fwd fast_pass_wcs temp=85: dark_code=29, out_fs_v=0.63245, zt_fs_kohm=14.231, zt_top_kohm=13.96, vfwd_rest_v=0.30266, vfwd_v=0.30284
    tia_fwd fast_pass_wcs vdd=1.0: dark_code=29, out_fs_v=0.33104, zt_fs_kohm=13.729, zt_top_kohm=10.952, vfwd_rest_v=0.29833, vfwd_v=0.29861
    row forward_bias, met on the schematic: 0.302838 V (at most 0.35) at fast_pass_wcs
    row full_scale_slow_hot, met on the schematic: 13.96 kohm (at least 10) at fast_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 10.9522 kohm (at least 10) at fast_pass_wcs vdd=1.0

## tia_op at fast_pass_wcs

    signoff sim design/design.toml tia_op --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_op.fast_pass_wcs --schematic
    tia_op fast_pass_wcs: dark_code=29, ma_id_ua=195.08, ma_gm_ms=2.8535, ma_gmb_ms=0.71617, mb_gm_ms=3.6774, mb_gmb_ms=0.89596, mb_vsd_v=0.23262, load_margin_fs_mv=123.61

## dac at fast_pass_wcs

    signoff sim design/design.toml dac --corner fast_pass_wcs --samples 0 --out build/record/crossings/dac.fast_pass_wcs
    dac fast_pass_wcs: isink_code0_ua=-2.692, isink_code63_ua=9.5137, isink_lsb_na=194.92, isink_code32_ua=3.5157
    row dac_low, met on the schematic: -2.691951 uA (at most -2) at fast_pass_wcs
    row dac_high, met on the schematic: 9.513666 uA (at least 6) at fast_pass_wcs

## comparator at fast_pass_wcs

    signoff sim design/design.toml comparator --corner fast_pass_wcs --samples 0 --out build/record/crossings/comparator.fast_pass_wcs
    comparator fast_pass_wcs: wrong=0, err_mv=0.044912, t_dec_ns=3.6513, kick_mv=1.9898, idd_ua=4.3089, cin_off_ff=8.0512, idd_idle_ua=0.044451, cin_ff=273.84
    row comparator_decision, met on the schematic: 3.65135 ns (at most 10) at fast_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_pass_wcs
    row comparator_input_error, met on the schematic: 0.0449121 mV (at most 2) at fast_pass_wcs

## startup at fast_pass_wcs

    signoff sim design/design.toml startup --corner fast_pass_wcs --samples 0 --out build/record/crossings/startup.fast_pass_wcs
    startup fast_pass_wcs: final_out_v=1.2939, final_ref_v=1.2946, final_vbp_v=1.0522, final_vbn_v=0.20313, final_vbn_dac_v=0.56181, settle_us=7.2323, vfwd_v=0.069428
    startup fast_pass_wcs tramp=1u: final_out_v=1.2939, final_ref_v=1.2946, final_vbp_v=1.0522, final_vbn_v=0.20313, final_vbn_dac_v=0.56181, settle_us=7.2323, vfwd_v=0.069428
    startup fast_pass_wcs tramp=100u: final_out_v=1.2939, final_ref_v=1.2946, final_vbp_v=1.0522, final_vbn_v=0.20313, final_vbn_dac_v=0.56181, settle_us=11.405, vfwd_v=0.22453
    row startup, met on the schematic: 7.23226 us (at most 10) at fast_pass_wcs
    row startup_forward_bias, met on the schematic: 0.224532 V (at most 0.35) at fast_pass_wcs tramp=100u; 2 values from 0.069428 to 0.22453

## tia_overload at fast_pass_wcs

    signoff sim design/design.toml tia_overload --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_overload.fast_pass_wcs
    tia_overload fast_pass_wcs: dark_code=29, swing_v=0.71552, ref_shift_mv=2.5384, recovery_mv=0.51372, in_above_vdd_v=-0.019805
    row overload_reference_shift, met on the schematic: 2.53837 mV (at most 3) at fast_pass_wcs
    row overload_recovery, met on the schematic: 0.513719 mV (at most 2.5) at fast_pass_wcs

## supply at fast_pass_wcs

    signoff sim design/design.toml supply --corner fast_pass_wcs --samples 0 --out build/record/crossings/supply.fast_pass_wcs
    supply fast_pass_wcs cpd=0.5p: dark_code=29, rej_low_db=49.102, rej_10m_db=19.256, rej_out_1k_db=0.087363, rej_low_quiet_db=55.02, rej_10m_quiet_db=6.1391
    supply fast_pass_wcs cpd=2p: dark_code=29, rej_low_db=48.624, rej_10m_db=29.123, rej_out_1k_db=0.087362, rej_low_quiet_db=36.916, rej_10m_quiet_db=-5.352
    supply fast_pass_wcs cpd=3p: dark_code=29, rej_low_db=48.319, rej_10m_db=35.946, rej_out_1k_db=0.087362, rej_low_quiet_db=32.765, rej_10m_quiet_db=-8.5324
    row supply_rejection_low, met on the schematic: 48.3188 dB (at least 30) at fast_pass_wcs cpd=3p; 3 values from 48.319 to 49.102
    row supply_rejection_10m, met on the schematic: 19.256 dB (at least 12) at fast_pass_wcs cpd=0.5p; 3 values from 19.256 to 35.946
