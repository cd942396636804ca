# Crossings

Written by `design/record.py crossings` at commit 466402f on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

Each block's shortest bench at the crossings that the specification's ranges allow: slow and hot (ss, 1.0 V, 85 C, passives wcs), fast and cold (ff, 1.32 V, -40 C, bcs), fast at 1.0 V (ff, 85 C, bcs), and passives against transistors (tt with wcs and with bcs, ss at 1.0 V and -40 C with bcs, ff at 1.32 V and 85 C with wcs). The core is the extracted one except in tia_op, whose device probes need the schematic.

## tia_ac at slow_hot

    signoff sim design/design.toml tia_ac --corner slow_hot --samples 0 --out build/record/crossings/tia_ac.slow_hot
    tia_ac slow_hot: dark_code=32, vf_v=0.23917, out_minus_in_v=-0.0011448, zt100k=13833, zt_dbohm=82.819, bw_mhz=18.705
    row transimpedance, met on the schematic: 82.8185 dBohm (at least 80) at slow_hot
    row bandwidth, met on the schematic: 18.7047 MHz (at least 10) at slow_hot
    row bandwidth_stretch, missed on the schematic: 18.7047 MHz (at least 20) at slow_hot
    row transimpedance_kept, met on the schematic: 82.8185 dBohm (at least 80.5) at slow_hot
    row bandwidth_kept, met on the schematic: 18.7047 MHz (at least 16.8) at slow_hot

## tia_loop at slow_hot

    signoff sim design/design.toml tia_loop --corner slow_hot --samples 0 --out build/record/crossings/tia_loop.slow_hot
    tia_loop slow_hot cpd=0.5p: dark_code=32, t_dc_db=24.444, fc_mhz=15.659, pm_deg=62.404
    tia_loop slow_hot cpd=1p: dark_code=32, t_dc_db=24.444, fc_mhz=13.955, pm_deg=63.38
    tia_loop slow_hot cpd=2p: dark_code=32, t_dc_db=24.443, fc_mhz=11.529, pm_deg=65.61
    tia_loop slow_hot cpd=3p: dark_code=32, t_dc_db=24.443, fc_mhz=9.858, pm_deg=67.802
    row phase_margin, met on the schematic: 62.4039 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 62.404 to 67.802

## tia_loop_fs at slow_hot

    signoff sim design/design.toml tia_loop_fs --corner slow_hot --samples 0 --out build/record/crossings/tia_loop_fs.slow_hot
    tia_loop_fs slow_hot cpd=0.5p: dark_code=32, t_dc_db=19.875, fc_mhz=11.663, pm_deg=65.341
    tia_loop_fs slow_hot cpd=1p: dark_code=32, t_dc_db=19.875, fc_mhz=10.419, pm_deg=66.698
    tia_loop_fs slow_hot cpd=2p: dark_code=32, t_dc_db=19.874, fc_mhz=8.6193, pm_deg=69.399
    tia_loop_fs slow_hot cpd=3p: dark_code=32, t_dc_db=19.873, fc_mhz=7.3634, pm_deg=71.855
    row phase_margin_full_scale, met on the schematic: 65.3412 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 65.341 to 71.855

## tia_step at slow_hot

    signoff sim design/design.toml tia_step --corner slow_hot --samples 0 --out build/record/crossings/tia_step.slow_hot
    tia_step slow_hot cpd=0.5p: dark_code=32, step_rest_mv=13.853, overshoot_rest_pct=10.22, pm_rest_deg=58.345, step_fs_mv=13.108, overshoot_fs_pct=9.2982, pm_fs_deg=59.394, pm_deg=58.345
    tia_step slow_hot cpd=1p: dark_code=32, step_rest_mv=13.853, overshoot_rest_pct=9.4174, pm_rest_deg=59.257, step_fs_mv=13.108, overshoot_fs_pct=8.2685, pm_fs_deg=60.59, pm_deg=59.257
    tia_step slow_hot cpd=2p: dark_code=32, step_rest_mv=13.853, overshoot_rest_pct=7.6139, pm_rest_deg=61.366, step_fs_mv=13.108, overshoot_fs_pct=6.26, pm_fs_deg=63.017, pm_deg=61.366
    tia_step slow_hot cpd=3p: dark_code=32, step_rest_mv=13.853, overshoot_rest_pct=5.9005, pm_rest_deg=63.468, step_fs_mv=13.109, overshoot_fs_pct=4.5034, pm_fs_deg=65.284, pm_deg=63.468
    row whole_loop_margin, met on the schematic: 58.345 deg (at least 45) at slow_hot cpd=0.5p; 4 values from 58.345 to 63.468

## replica_loop at slow_hot

    signoff sim design/design.toml replica_loop --corner slow_hot --samples 0 --out build/record/crossings/replica_loop.slow_hot
    replica_loop slow_hot: dark_code=32, t_dc_db=24.819, fc_mhz=1.8129, pm_deg=61.862
    row replica_phase_margin, met on the schematic: 61.8618 deg (at least 45) at slow_hot

## tia_noise at slow_hot

    signoff sim design/design.toml tia_noise --corner slow_hot --samples 0 --out build/record/crossings/tia_noise.slow_hot
    tia_noise slow_hot: dark_code=32, in_pa=3.445, contrib_rss_pa=3.445, in_10k_pa=10.188, in_100k_pa=4.2509, in_10m_pa=4.4846, in_band_pa=4.4846, in_rms_na=11.277, contrib_1_pa=1.2958, contrib_2_pa=1.2689, contrib_3_pa=1.2689, contrib_4_pa=1.2187, contrib_5_pa=0.96273, contrib_100k_1_pa=1.859, contrib_100k_2_pa=1.5744, contrib_100k_3_pa=1.3349
    row noise, met on the schematic: 3.44503 pA/rtHz (at most 5) at slow_hot
    row noise_stretch, missed on the schematic: 3.44503 pA/rtHz (at most 3) at slow_hot
    row noise_band, met on the schematic: 4.48462 pA/rtHz (at most 5) at slow_hot

## tia_pulse at slow_hot

    signoff sim design/design.toml tia_pulse --corner slow_hot --samples 0 --out build/record/crossings/tia_pulse.slow_hot
    tia_pulse slow_hot: dark_code=32, swing_v=0.41764, memory_mv=1.0865, memory_5us_mv=0.62218
    row pulse_memory, met on the schematic: 1.08654 mV (at most 2.5) at slow_hot

## tia_fwd at slow_hot

    signoff sim design/design.toml tia_fwd --corner slow_hot --samples 0 --out build/record/crossings/tia_fwd.slow_hot
    tia_fwd slow_hot: dark_code=32, out_fs_v=0.34193, zt_fs_kohm=13.925, zt_top_kohm=13.349, vfwd_rest_v=0.28462, vfwd_v=0.28479
    tia_fwd slow_hot temp=85: dark_code=32, out_fs_v=0.34193, zt_fs_kohm=13.925, zt_top_kohm=13.349, vfwd_rest_v=0.28462, vfwd_v=0.28479
    tia_fwd slow_hot vdd=1.0: dark_code=32, out_fs_v=0.34193, zt_fs_kohm=13.925, zt_top_kohm=13.349, vfwd_rest_v=0.28462, vfwd_v=0.28479
    row forward_bias, met on the schematic: 0.284792 V (at most 0.35) at slow_hot
    row full_scale_slow_hot, met on the schematic: 13.3492 kohm (at least 10) at slow_hot temp=85
    row full_scale_fast_low, met on the schematic: 13.3492 kohm (at least 10) at slow_hot vdd=1.0

## tia_op at slow_hot

    signoff sim design/design.toml tia_op --corner slow_hot --samples 0 --out build/record/crossings/tia_op.slow_hot --schematic
    tia_op slow_hot: dark_code=32, ma_id_ua=182.12, ma_gm_ms=2.8129, ma_gmb_ms=0.64252, mb_gm_ms=3.4966, mb_gmb_ms=0.79778, mb_vsd_v=0.20912, load_margin_fs_mv=-94.627

## dac at slow_hot

    signoff sim design/design.toml dac --corner slow_hot --samples 0 --out build/record/crossings/dac.slow_hot
    dac slow_hot: isink_code0_ua=-2.569, isink_code63_ua=8.2358, isink_lsb_na=171.91, isink_code32_ua=2.9232
    row dac_low, met on the schematic: -2.569034 uA (at most -2) at slow_hot
    row dac_high, met on the schematic: 8.235819 uA (at least 6) at slow_hot

## comparator at slow_hot

    signoff sim design/design.toml comparator --corner slow_hot --samples 0 --out build/record/crossings/comparator.slow_hot
    comparator slow_hot: wrong=0, err_mv=0.092193, t_dec_ns=7.4889, kick_mv=1.3934, idd_ua=2.5351, cin_off_ff=6.6866, idd_idle_ua=0.0009479, cin_ff=272.82
    row comparator_decision, met on the schematic: 7.48893 ns (at most 10) at slow_hot
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_hot
    row comparator_input_error, met on the schematic: 0.092193 mV (at most 2) at slow_hot

## startup at slow_hot

    signoff sim design/design.toml startup --corner slow_hot --samples 0 --out build/record/crossings/startup.slow_hot
    startup slow_hot: final_out_v=0.68279, final_ref_v=0.76011, final_vbp_v=0.62578, final_vbn_v=0.27993, final_vbn_dac_v=0.61838, settle_us=6.7956
    row startup, met on the schematic: 6.79556 us (at most 10) at slow_hot

## tia_ac at fast_cold

    signoff sim design/design.toml tia_ac --corner fast_cold --samples 0 --out build/record/crossings/tia_ac.fast_cold
    tia_ac fast_cold: dark_code=25, vf_v=0.17622, out_minus_in_v=-0.0025277, zt100k=10729, zt_dbohm=80.611, bw_mhz=21.782
    row transimpedance, met on the schematic: 80.6112 dBohm (at least 80) at fast_cold
    row bandwidth, met on the schematic: 21.7817 MHz (at least 10) at fast_cold
    row bandwidth_stretch, met on the schematic: 21.7817 MHz (at least 20) at fast_cold
    row transimpedance_kept, met on the schematic: 80.6112 dBohm (at least 80.5) at fast_cold
    row bandwidth_kept, met on the schematic: 21.7817 MHz (at least 16.8) at fast_cold

## tia_loop at fast_cold

    signoff sim design/design.toml tia_loop --corner fast_cold --samples 0 --out build/record/crossings/tia_loop.fast_cold
    tia_loop fast_cold cpd=0.5p: dark_code=25, t_dc_db=21.715, fc_mhz=18.974, pm_deg=64.909
    tia_loop fast_cold cpd=1p: dark_code=25, t_dc_db=21.715, fc_mhz=16.625, pm_deg=66.495
    tia_loop fast_cold cpd=2p: dark_code=25, t_dc_db=21.715, fc_mhz=13.386, pm_deg=69.574
    tia_loop fast_cold cpd=3p: dark_code=25, t_dc_db=21.715, fc_mhz=11.224, pm_deg=72.266
    row phase_margin, met on the schematic: 64.9093 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 64.909 to 72.266

## tia_loop_fs at fast_cold

    signoff sim design/design.toml tia_loop_fs --corner fast_cold --samples 0 --out build/record/crossings/tia_loop_fs.fast_cold
    tia_loop_fs fast_cold cpd=0.5p: dark_code=25, t_dc_db=26.921, fc_mhz=17.761, pm_deg=56.956
    tia_loop_fs fast_cold cpd=1p: dark_code=25, t_dc_db=26.921, fc_mhz=15.93, pm_deg=58.233
    tia_loop_fs fast_cold cpd=2p: dark_code=25, t_dc_db=26.92, fc_mhz=13.292, pm_deg=60.856
    tia_loop_fs fast_cold cpd=3p: dark_code=25, t_dc_db=26.919, fc_mhz=11.448, pm_deg=63.322
    row phase_margin_full_scale, met on the schematic: 56.9559 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 56.956 to 63.322

## tia_step at fast_cold

    signoff sim design/design.toml tia_step --corner fast_cold --samples 0 --out build/record/crossings/tia_step.fast_cold
    tia_step fast_cold cpd=0.5p: dark_code=25, step_rest_mv=10.753, overshoot_rest_pct=9.1492, pm_rest_deg=59.565, step_fs_mv=10.908, overshoot_fs_pct=13.364, pm_fs_deg=54.897, pm_deg=54.897
    tia_step fast_cold cpd=1p: dark_code=25, step_rest_mv=10.753, overshoot_rest_pct=7.8915, pm_rest_deg=61.035, step_fs_mv=10.908, overshoot_fs_pct=12.239, pm_fs_deg=56.109, pm_deg=56.109
    tia_step fast_cold cpd=2p: dark_code=25, step_rest_mv=10.753, overshoot_rest_pct=5.5277, pm_rest_deg=63.942, step_fs_mv=10.908, overshoot_fs_pct=9.9873, pm_fs_deg=58.607, pm_deg=58.607
    tia_step fast_cold cpd=3p: dark_code=25, step_rest_mv=10.753, overshoot_rest_pct=3.5883, pm_rest_deg=66.549, step_fs_mv=10.908, overshoot_fs_pct=7.9445, pm_fs_deg=60.972, pm_deg=60.972
    row whole_loop_margin, met on the schematic: 54.8966 deg (at least 45) at fast_cold cpd=0.5p; 4 values from 54.897 to 60.972

## replica_loop at fast_cold

    signoff sim design/design.toml replica_loop --corner fast_cold --samples 0 --out build/record/crossings/replica_loop.fast_cold
    replica_loop fast_cold: dark_code=25, t_dc_db=22.007, fc_mhz=2.4601, pm_deg=65.017
    row replica_phase_margin, met on the schematic: 65.0169 deg (at least 45) at fast_cold

## tia_noise at fast_cold

    signoff sim design/design.toml tia_noise --corner fast_cold --samples 0 --out build/record/crossings/tia_noise.fast_cold
    tia_noise fast_cold: dark_code=25, in_pa=3.2814, contrib_rss_pa=3.2814, in_10k_pa=11.162, in_100k_pa=4.38, in_10m_pa=3.8505, in_band_pa=4.38, in_rms_na=10.69, contrib_1_pa=1.2858, contrib_2_pa=1.1336, contrib_3_pa=1.1336, contrib_4_pa=1.1128, contrib_5_pa=1.0075, contrib_100k_1_pa=1.9886, contrib_100k_2_pa=1.7021, contrib_100k_3_pa=1.4353
    row noise, met on the schematic: 3.28136 pA/rtHz (at most 5) at fast_cold
    row noise_stretch, missed on the schematic: 3.28136 pA/rtHz (at most 3) at fast_cold
    row noise_band, met on the schematic: 4.38002 pA/rtHz (at most 5) at fast_cold

## tia_pulse at fast_cold

    signoff sim design/design.toml tia_pulse --corner fast_cold --samples 0 --out build/record/crossings/tia_pulse.fast_cold
    tia_pulse fast_cold: dark_code=25, swing_v=0.32873, memory_mv=0.41381, memory_5us_mv=0.18981
    row pulse_memory, met on the schematic: 0.413806 mV (at most 2.5) at fast_cold

## tia_fwd at fast_cold

    signoff sim design/design.toml tia_fwd --corner fast_cold --samples 0 --out build/record/crossings/tia_fwd.fast_cold
    tia_fwd fast_cold: dark_code=25, out_fs_v=0.81251, zt_fs_kohm=10.958, zt_top_kohm=10.934, vfwd_rest_v=0.22495, vfwd_v=0.22502
    tia_fwd fast_cold temp=85: dark_code=28, out_fs_v=0.7747, zt_fs_kohm=11.219, zt_top_kohm=11.176, vfwd_rest_v=0.24805, vfwd_v=0.24822
    tia_fwd fast_cold vdd=1.0: dark_code=29, out_fs_v=0.49582, zt_fs_kohm=10.922, zt_top_kohm=10.888, vfwd_rest_v=0.22331, vfwd_v=0.22337
    row forward_bias, met on the schematic: 0.225019 V (at most 0.35) at fast_cold
    row full_scale_slow_hot, met on the schematic: 11.176 kohm (at least 10) at fast_cold temp=85
    row full_scale_fast_low, met on the schematic: 10.8876 kohm (at least 10) at fast_cold vdd=1.0

## tia_op at fast_cold

    signoff sim design/design.toml tia_op --corner fast_cold --samples 0 --out build/record/crossings/tia_op.fast_cold --schematic
    tia_op fast_cold: dark_code=25, ma_id_ua=173.36, ma_gm_ms=3.4706, ma_gmb_ms=0.6821, mb_gm_ms=4.6253, mb_gmb_ms=0.89011, mb_vsd_v=0.15448, load_margin_fs_mv=146.36

## dac at fast_cold

    signoff sim design/design.toml dac --corner fast_cold --samples 0 --out build/record/crossings/dac.fast_cold
    dac fast_cold: isink_code0_ua=-2.5381, isink_code63_ua=10.823, isink_lsb_na=212.45, isink_code32_ua=4.2497
    row dac_low, met on the schematic: -2.538094 uA (at most -2) at fast_cold
    row dac_high, met on the schematic: 10.82262 uA (at least 6) at fast_cold

## comparator at fast_cold

    signoff sim design/design.toml comparator --corner fast_cold --samples 0 --out build/record/crossings/comparator.fast_cold
    comparator fast_cold: wrong=0, err_mv=0.025848, t_dec_ns=2.5815, kick_mv=1.9587, idd_ua=3.7796, cin_off_ff=6.5707, idd_idle_ua=0.0017386, cin_ff=230.74
    row comparator_decision, met on the schematic: 2.58154 ns (at most 10) at fast_cold
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_cold
    row comparator_input_error, met on the schematic: 0.0258481 mV (at most 2) at fast_cold

## startup at fast_cold

    signoff sim design/design.toml startup --corner fast_cold --samples 0 --out build/record/crossings/startup.fast_cold
    startup fast_cold: final_out_v=1.0826, final_ref_v=1.1423, final_vbp_v=0.94836, final_vbn_v=0.26835, final_vbn_dac_v=0.51157, settle_us=4.624
    row startup, met on the schematic: 4.62396 us (at most 10) at fast_cold

## tia_ac at fast_low

    signoff sim design/design.toml tia_ac --corner fast_low --samples 0 --out build/record/crossings/tia_ac.fast_low
    tia_ac fast_low: dark_code=31, vf_v=0.20288, out_minus_in_v=-0.0022441, zt100k=10916, zt_dbohm=80.762, bw_mhz=20.17
    row transimpedance, met on the schematic: 80.7616 dBohm (at least 80) at fast_low
    row bandwidth, met on the schematic: 20.1699 MHz (at least 10) at fast_low
    row bandwidth_stretch, met on the schematic: 20.1699 MHz (at least 20) at fast_low
    row transimpedance_kept, met on the schematic: 80.7616 dBohm (at least 80.5) at fast_low
    row bandwidth_kept, met on the schematic: 20.1699 MHz (at least 16.8) at fast_low

## tia_loop at fast_low

    signoff sim design/design.toml tia_loop --corner fast_low --samples 0 --out build/record/crossings/tia_loop.fast_low
    tia_loop fast_low cpd=0.5p: dark_code=31, t_dc_db=21.573, fc_mhz=17.112, pm_deg=65.76
    tia_loop fast_low cpd=1p: dark_code=31, t_dc_db=21.573, fc_mhz=15.164, pm_deg=67.202
    tia_loop fast_low cpd=2p: dark_code=31, t_dc_db=21.573, fc_mhz=12.396, pm_deg=70.013
    tia_loop fast_low cpd=3p: dark_code=31, t_dc_db=21.572, fc_mhz=10.5, pm_deg=72.504
    row phase_margin, met on the schematic: 65.7605 deg (at least 45) at fast_low cpd=0.5p; 4 values from 65.76 to 72.504

## tia_loop_fs at fast_low

    signoff sim design/design.toml tia_loop_fs --corner fast_low --samples 0 --out build/record/crossings/tia_loop_fs.fast_low
    tia_loop_fs fast_low cpd=0.5p: dark_code=31, t_dc_db=25.882, fc_mhz=16.041, pm_deg=58.2
    tia_loop_fs fast_low cpd=1p: dark_code=31, t_dc_db=25.882, fc_mhz=14.444, pm_deg=59.45
    tia_loop_fs fast_low cpd=2p: dark_code=31, t_dc_db=25.881, fc_mhz=12.112, pm_deg=62.001
    tia_loop_fs fast_low cpd=3p: dark_code=31, t_dc_db=25.88, fc_mhz=10.465, pm_deg=64.399
    row phase_margin_full_scale, met on the schematic: 58.2005 deg (at least 45) at fast_low cpd=0.5p; 4 values from 58.2 to 64.399

## tia_step at fast_low

    signoff sim design/design.toml tia_step --corner fast_low --samples 0 --out build/record/crossings/tia_step.fast_low
    tia_step fast_low cpd=0.5p: dark_code=31, step_rest_mv=10.948, overshoot_rest_pct=8.6747, pm_rest_deg=60.115, step_fs_mv=11.027, overshoot_fs_pct=12.652, pm_fs_deg=55.662, pm_deg=55.662
    tia_step fast_low cpd=1p: dark_code=31, step_rest_mv=10.948, overshoot_rest_pct=7.5446, pm_rest_deg=61.449, step_fs_mv=11.027, overshoot_fs_pct=11.574, pm_fs_deg=56.837, pm_deg=56.837
    tia_step fast_low cpd=2p: dark_code=31, step_rest_mv=10.949, overshoot_rest_pct=5.4026, pm_rest_deg=64.103, step_fs_mv=11.028, overshoot_fs_pct=9.4234, pm_fs_deg=59.25, pm_deg=59.25
    tia_step fast_low cpd=3p: dark_code=31, step_rest_mv=10.949, overshoot_rest_pct=3.6088, pm_rest_deg=66.52, step_fs_mv=11.028, overshoot_fs_pct=7.471, pm_fs_deg=61.537, pm_deg=61.537
    row whole_loop_margin, met on the schematic: 55.6619 deg (at least 45) at fast_low cpd=0.5p; 4 values from 55.662 to 61.537

## replica_loop at fast_low

    signoff sim design/design.toml replica_loop --corner fast_low --samples 0 --out build/record/crossings/replica_loop.fast_low
    replica_loop fast_low: dark_code=31, t_dc_db=22.171, fc_mhz=2.3632, pm_deg=64.789
    row replica_phase_margin, met on the schematic: 64.7893 deg (at least 45) at fast_low

## tia_noise at fast_low

    signoff sim design/design.toml tia_noise --corner fast_low --samples 0 --out build/record/crossings/tia_noise.fast_low
    tia_noise fast_low: dark_code=31, in_pa=3.8169, contrib_rss_pa=3.8169, in_10k_pa=11.52, in_100k_pa=4.8105, in_10m_pa=4.6464, in_band_pa=4.8105, in_rms_na=12.547, contrib_1_pa=1.4006, contrib_2_pa=1.4006, contrib_3_pa=1.3842, contrib_4_pa=1.3704, contrib_5_pa=1.1007, contrib_100k_1_pa=1.9775, contrib_100k_2_pa=1.9396, contrib_100k_3_pa=1.4434
    row noise, met on the schematic: 3.81686 pA/rtHz (at most 5) at fast_low
    row noise_stretch, missed on the schematic: 3.81686 pA/rtHz (at most 3) at fast_low
    row noise_band, met on the schematic: 4.81054 pA/rtHz (at most 5) at fast_low

## tia_pulse at fast_low

    signoff sim design/design.toml tia_pulse --corner fast_low --samples 0 --out build/record/crossings/tia_pulse.fast_low
    tia_pulse fast_low: dark_code=31, swing_v=0.33469, memory_mv=0.68094, memory_5us_mv=0.35334
    row pulse_memory, met on the schematic: 0.680941 mV (at most 2.5) at fast_low

## tia_fwd at fast_low

    signoff sim design/design.toml tia_fwd --corner fast_low --samples 0 --out build/record/crossings/tia_fwd.fast_low
    tia_fwd fast_low: dark_code=31, out_fs_v=0.46015, zt_fs_kohm=11.157, zt_top_kohm=11.08, vfwd_rest_v=0.24458, vfwd_v=0.24477
    tia_fwd fast_low temp=85: dark_code=31, out_fs_v=0.46015, zt_fs_kohm=11.157, zt_top_kohm=11.08, vfwd_rest_v=0.24458, vfwd_v=0.24477
    tia_fwd fast_low vdd=1.0: dark_code=31, out_fs_v=0.46015, zt_fs_kohm=11.157, zt_top_kohm=11.08, vfwd_rest_v=0.24458, vfwd_v=0.24477
    row forward_bias, met on the schematic: 0.244766 V (at most 0.35) at fast_low
    row full_scale_slow_hot, met on the schematic: 11.0804 kohm (at least 10) at fast_low temp=85
    row full_scale_fast_low, met on the schematic: 11.0804 kohm (at least 10) at fast_low vdd=1.0

## tia_op at fast_low

    signoff sim design/design.toml tia_op --corner fast_low --samples 0 --out build/record/crossings/tia_op.fast_low --schematic
    tia_op fast_low: dark_code=31, ma_id_ua=192.65, ma_gm_ms=2.8209, ma_gmb_ms=0.66739, mb_gm_ms=3.6257, mb_gmb_ms=0.83759, mb_vsd_v=0.17746, load_margin_fs_mv=-20.468

## dac at fast_low

    signoff sim design/design.toml dac --corner fast_low --samples 0 --out build/record/crossings/dac.fast_low
    dac fast_low: isink_code0_ua=-2.7024, isink_code63_ua=8.4224, isink_lsb_na=177.02, isink_code32_ua=2.9494
    row dac_low, met on the schematic: -2.702408 uA (at most -2) at fast_low
    row dac_high, met on the schematic: 8.422354 uA (at least 6) at fast_low

## comparator at fast_low

    signoff sim design/design.toml comparator --corner fast_low --samples 0 --out build/record/crossings/comparator.fast_low
    comparator fast_low: wrong=0, err_mv=0.03393, t_dec_ns=5.0828, kick_mv=1.286, idd_ua=2.9139, cin_off_ff=7.9518, idd_idle_ua=0.036505, cin_ff=231.19
    row comparator_decision, met on the schematic: 5.08279 ns (at most 10) at fast_low
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_low
    row comparator_input_error, met on the schematic: 0.0339297 mV (at most 2) at fast_low

## startup at fast_low

    signoff sim design/design.toml startup --corner fast_low --samples 0 --out build/record/crossings/startup.fast_low
    startup fast_low: final_out_v=0.73268, final_ref_v=0.79513, final_vbp_v=0.71871, final_vbn_v=0.20316, final_vbn_dac_v=0.53332, settle_us=5.369
    row startup, met on the schematic: 5.369 us (at most 10) at fast_low

## tia_ac at typ_pass_wcs

    signoff sim design/design.toml tia_ac --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_ac.typ_pass_wcs
    tia_ac typ_pass_wcs: dark_code=28, vf_v=0.23194, out_minus_in_v=-0.0026113, zt100k=13768, zt_dbohm=82.777, bw_mhz=20.134
    row transimpedance, met on the schematic: 82.7771 dBohm (at least 80) at typ_pass_wcs
    row bandwidth, met on the schematic: 20.1336 MHz (at least 10) at typ_pass_wcs
    row bandwidth_stretch, met on the schematic: 20.1336 MHz (at least 20) at typ_pass_wcs
    row transimpedance_kept, met on the schematic: 82.7771 dBohm (at least 80.5) at typ_pass_wcs
    row bandwidth_kept, met on the schematic: 20.1336 MHz (at least 16.8) at typ_pass_wcs

## tia_loop at typ_pass_wcs

    signoff sim design/design.toml tia_loop --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_loop.typ_pass_wcs
    tia_loop typ_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=24.888, fc_mhz=17.163, pm_deg=61.18
    tia_loop typ_pass_wcs cpd=1p: dark_code=28, t_dc_db=24.888, fc_mhz=15.19, pm_deg=62.238
    tia_loop typ_pass_wcs cpd=2p: dark_code=28, t_dc_db=24.888, fc_mhz=12.437, pm_deg=64.65
    tia_loop typ_pass_wcs cpd=3p: dark_code=28, t_dc_db=24.887, fc_mhz=10.573, pm_deg=67.001
    row phase_margin, met on the schematic: 61.1801 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 61.18 to 67.001

## tia_loop_fs at typ_pass_wcs

    signoff sim design/design.toml tia_loop_fs --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_loop_fs.typ_pass_wcs
    tia_loop_fs typ_pass_wcs cpd=0.5p: dark_code=28, t_dc_db=29.143, fc_mhz=16.131, pm_deg=54.87
    tia_loop_fs typ_pass_wcs cpd=1p: dark_code=28, t_dc_db=29.143, fc_mhz=14.441, pm_deg=55.893
    tia_loop_fs typ_pass_wcs cpd=2p: dark_code=28, t_dc_db=29.142, fc_mhz=12.04, pm_deg=58.204
    tia_loop_fs typ_pass_wcs cpd=3p: dark_code=28, t_dc_db=29.14, fc_mhz=10.38, pm_deg=60.503
    row phase_margin_full_scale, met on the schematic: 54.8695 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 54.87 to 60.503

## tia_step at typ_pass_wcs

    signoff sim design/design.toml tia_step --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_step.typ_pass_wcs
    tia_step typ_pass_wcs cpd=0.5p: dark_code=28, step_rest_mv=13.783, overshoot_rest_pct=11.082, pm_rest_deg=57.381, step_fs_mv=13.822, overshoot_fs_pct=14.976, pm_fs_deg=53.197, pm_deg=53.197
    tia_step typ_pass_wcs cpd=1p: dark_code=28, step_rest_mv=13.783, overshoot_rest_pct=10.197, pm_rest_deg=58.37, step_fs_mv=13.822, overshoot_fs_pct=14.043, pm_fs_deg=54.176, pm_deg=54.176
    tia_step typ_pass_wcs cpd=2p: dark_code=28, step_rest_mv=13.784, overshoot_rest_pct=8.217, pm_rest_deg=60.651, step_fs_mv=13.822, overshoot_fs_pct=11.982, pm_fs_deg=56.39, pm_deg=56.39
    tia_step typ_pass_wcs cpd=3p: dark_code=28, step_rest_mv=13.784, overshoot_rest_pct=6.3544, pm_rest_deg=62.9, step_fs_mv=13.823, overshoot_fs_pct=9.995, pm_fs_deg=58.599, pm_deg=58.599
    row whole_loop_margin, met on the schematic: 53.1967 deg (at least 45) at typ_pass_wcs cpd=0.5p; 4 values from 53.197 to 58.599

## replica_loop at typ_pass_wcs

    signoff sim design/design.toml replica_loop --corner typ_pass_wcs --samples 0 --out build/record/crossings/replica_loop.typ_pass_wcs
    replica_loop typ_pass_wcs: dark_code=28, t_dc_db=25.039, fc_mhz=1.9026, pm_deg=61.28
    row replica_phase_margin, met on the schematic: 61.2802 deg (at least 45) at typ_pass_wcs

## tia_noise at typ_pass_wcs

    signoff sim design/design.toml tia_noise --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_noise.typ_pass_wcs
    tia_noise typ_pass_wcs: dark_code=28, in_pa=3.1867, contrib_rss_pa=3.1867, in_10k_pa=9.6143, in_100k_pa=3.9653, in_10m_pa=4.036, in_band_pa=4.036, in_rms_na=10.357, contrib_1_pa=1.1823, contrib_2_pa=1.1618, contrib_3_pa=1.1618, contrib_4_pa=1.1167, contrib_5_pa=0.90862, contrib_100k_1_pa=1.7004, contrib_100k_2_pa=1.4858, contrib_100k_3_pa=1.2153
    row noise, met on the schematic: 3.18671 pA/rtHz (at most 5) at typ_pass_wcs
    row noise_stretch, missed on the schematic: 3.18671 pA/rtHz (at most 3) at typ_pass_wcs
    row noise_band, met on the schematic: 4.03604 pA/rtHz (at most 5) at typ_pass_wcs

## tia_pulse at typ_pass_wcs

    signoff sim design/design.toml tia_pulse --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_pulse.typ_pass_wcs
    tia_pulse typ_pass_wcs: dark_code=28, swing_v=0.41778, memory_mv=0.65984, memory_5us_mv=0.32242
    row pulse_memory, met on the schematic: 0.659837 mV (at most 2.5) at typ_pass_wcs

## tia_fwd at typ_pass_wcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_fwd.typ_pass_wcs
    tia_fwd typ_pass_wcs: dark_code=28, out_fs_v=0.5476, zt_fs_kohm=13.928, zt_top_kohm=13.864, vfwd_rest_v=0.28031, vfwd_v=0.28044
    tia_fwd typ_pass_wcs temp=85: dark_code=29, out_fs_v=0.52332, zt_fs_kohm=14.135, zt_top_kohm=14.059, vfwd_rest_v=0.29419, vfwd_v=0.29436
    tia_fwd typ_pass_wcs vdd=1.0: dark_code=31, out_fs_v=0.35249, zt_fs_kohm=13.884, zt_top_kohm=13.759, vfwd_rest_v=0.27805, vfwd_v=0.27818
    row forward_bias, met on the schematic: 0.280441 V (at most 0.35) at typ_pass_wcs
    row full_scale_slow_hot, met on the schematic: 14.0586 kohm (at least 10) at typ_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 13.7588 kohm (at least 10) at typ_pass_wcs vdd=1.0

## tia_op at typ_pass_wcs

    signoff sim design/design.toml tia_op --corner typ_pass_wcs --samples 0 --out build/record/crossings/tia_op.typ_pass_wcs --schematic
    tia_op typ_pass_wcs: dark_code=28, ma_id_ua=178.77, ma_gm_ms=3.0698, ma_gmb_ms=0.66028, mb_gm_ms=3.9696, mb_gmb_ms=0.84405, mb_vsd_v=0.20707, load_margin_fs_mv=142.65

## dac at typ_pass_wcs

    signoff sim design/design.toml dac --corner typ_pass_wcs --samples 0 --out build/record/crossings/dac.typ_pass_wcs
    dac typ_pass_wcs: isink_code0_ua=-2.5614, isink_code63_ua=9.5438, isink_lsb_na=192.47, isink_code32_ua=3.5892
    row dac_low, met on the schematic: -2.561376 uA (at most -2) at typ_pass_wcs
    row dac_high, met on the schematic: 9.543784 uA (at least 6) at typ_pass_wcs

## comparator at typ_pass_wcs

    signoff sim design/design.toml comparator --corner typ_pass_wcs --samples 0 --out build/record/crossings/comparator.typ_pass_wcs
    comparator typ_pass_wcs: wrong=0, err_mv=0.048799, t_dec_ns=4.0662, kick_mv=1.538, idd_ua=3.2874, cin_off_ff=6.6011, idd_idle_ua=0.0011259, cin_ff=273.36
    row comparator_decision, met on the schematic: 4.06615 ns (at most 10) at typ_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_wcs
    row comparator_input_error, met on the schematic: 0.0487986 mV (at most 2) at typ_pass_wcs

## startup at typ_pass_wcs

    signoff sim design/design.toml startup --corner typ_pass_wcs --samples 0 --out build/record/crossings/startup.typ_pass_wcs
    startup typ_pass_wcs: final_out_v=0.89023, final_ref_v=0.96714, final_vbp_v=0.83133, final_vbn_v=0.2722, final_vbn_dac_v=0.5685, settle_us=5.1276
    row startup, met on the schematic: 5.12758 us (at most 10) at typ_pass_wcs

## tia_ac at typ_pass_bcs

    signoff sim design/design.toml tia_ac --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_ac.typ_pass_bcs
    tia_ac typ_pass_bcs: dark_code=28, vf_v=0.1836, out_minus_in_v=-0.0011468, zt100k=10664, zt_dbohm=80.558, bw_mhz=19.57
    row transimpedance, met on the schematic: 80.5585 dBohm (at least 80) at typ_pass_bcs
    row bandwidth, met on the schematic: 19.57 MHz (at least 10) at typ_pass_bcs
    row bandwidth_stretch, missed on the schematic: 19.57 MHz (at least 20) at typ_pass_bcs
    row transimpedance_kept, met on the schematic: 80.5585 dBohm (at least 80.5) at typ_pass_bcs
    row bandwidth_kept, met on the schematic: 19.57 MHz (at least 16.8) at typ_pass_bcs

## tia_loop at typ_pass_bcs

    signoff sim design/design.toml tia_loop --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_loop.typ_pass_bcs
    tia_loop typ_pass_bcs cpd=0.5p: dark_code=28, t_dc_db=20.942, fc_mhz=16.792, pm_deg=67.113
    tia_loop typ_pass_bcs cpd=1p: dark_code=28, t_dc_db=20.942, fc_mhz=14.817, pm_deg=68.621
    tia_loop typ_pass_bcs cpd=2p: dark_code=28, t_dc_db=20.942, fc_mhz=12.035, pm_deg=71.508
    tia_loop typ_pass_bcs cpd=3p: dark_code=28, t_dc_db=20.941, fc_mhz=10.146, pm_deg=74.023
    row phase_margin, met on the schematic: 67.1129 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 67.113 to 74.023

## tia_loop_fs at typ_pass_bcs

    signoff sim design/design.toml tia_loop_fs --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_loop_fs.typ_pass_bcs
    tia_loop_fs typ_pass_bcs cpd=0.5p: dark_code=28, t_dc_db=26.096, fc_mhz=16.07, pm_deg=58.577
    tia_loop_fs typ_pass_bcs cpd=1p: dark_code=28, t_dc_db=26.096, fc_mhz=14.463, pm_deg=59.831
    tia_loop_fs typ_pass_bcs cpd=2p: dark_code=28, t_dc_db=26.095, fc_mhz=12.119, pm_deg=62.384
    tia_loop_fs typ_pass_bcs cpd=3p: dark_code=28, t_dc_db=26.094, fc_mhz=10.464, pm_deg=64.775
    row phase_margin_full_scale, met on the schematic: 58.5768 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 58.577 to 64.775

## tia_step at typ_pass_bcs

    signoff sim design/design.toml tia_step --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_step.typ_pass_bcs
    tia_step typ_pass_bcs cpd=0.5p: dark_code=28, step_rest_mv=10.698, overshoot_rest_pct=7.8246, pm_rest_deg=61.115, step_fs_mv=10.842, overshoot_fs_pct=12.18, pm_fs_deg=56.174, pm_deg=56.174
    tia_step typ_pass_bcs cpd=1p: dark_code=28, step_rest_mv=10.698, overshoot_rest_pct=6.6668, pm_rest_deg=62.514, step_fs_mv=10.842, overshoot_fs_pct=11.097, pm_fs_deg=57.364, pm_deg=57.364
    tia_step typ_pass_bcs cpd=2p: dark_code=28, step_rest_mv=10.698, overshoot_rest_pct=4.523, pm_rest_deg=65.258, step_fs_mv=10.842, overshoot_fs_pct=8.9464, pm_fs_deg=59.799, pm_deg=59.799
    tia_step typ_pass_bcs cpd=3p: dark_code=28, step_rest_mv=10.698, overshoot_rest_pct=2.7854, pm_rest_deg=67.734, step_fs_mv=10.843, overshoot_fs_pct=7.0056, pm_fs_deg=62.1, pm_deg=62.1
    row whole_loop_margin, met on the schematic: 56.1737 deg (at least 45) at typ_pass_bcs cpd=0.5p; 4 values from 56.174 to 62.1

## replica_loop at typ_pass_bcs

    signoff sim design/design.toml replica_loop --corner typ_pass_bcs --samples 0 --out build/record/crossings/replica_loop.typ_pass_bcs
    replica_loop typ_pass_bcs: dark_code=28, t_dc_db=21.574, fc_mhz=2.289, pm_deg=66.248
    row replica_phase_margin, met on the schematic: 66.248 deg (at least 45) at typ_pass_bcs

## tia_noise at typ_pass_bcs

    signoff sim design/design.toml tia_noise --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_noise.typ_pass_bcs
    tia_noise typ_pass_bcs: dark_code=28, in_pa=3.7313, contrib_rss_pa=3.7313, in_10k_pa=12.36, in_100k_pa=4.9247, in_10m_pa=4.5532, in_band_pa=4.9247, in_rms_na=12.242, contrib_1_pa=1.4519, contrib_2_pa=1.2945, contrib_3_pa=1.2945, contrib_4_pa=1.27, contrib_5_pa=1.1279, contrib_100k_1_pa=2.1943, contrib_100k_2_pa=1.9816, contrib_100k_3_pa=1.6005
    row noise, met on the schematic: 3.73127 pA/rtHz (at most 5) at typ_pass_bcs
    row noise_stretch, missed on the schematic: 3.73127 pA/rtHz (at most 3) at typ_pass_bcs
    row noise_band, met on the schematic: 4.92468 pA/rtHz (at most 5) at typ_pass_bcs

## tia_pulse at typ_pass_bcs

    signoff sim design/design.toml tia_pulse --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_pulse.typ_pass_bcs
    tia_pulse typ_pass_bcs: dark_code=28, swing_v=0.32765, memory_mv=0.52113, memory_5us_mv=0.25194
    row pulse_memory, met on the schematic: 0.521134 mV (at most 2.5) at typ_pass_bcs

## tia_fwd at typ_pass_bcs

    signoff sim design/design.toml tia_fwd --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_fwd.typ_pass_bcs
    tia_fwd typ_pass_bcs: dark_code=28, out_fs_v=0.68758, zt_fs_kohm=10.922, zt_top_kohm=10.876, vfwd_rest_v=0.22967, vfwd_v=0.2298
    tia_fwd typ_pass_bcs temp=85: dark_code=29, out_fs_v=0.66744, zt_fs_kohm=11.093, zt_top_kohm=11.046, vfwd_rest_v=0.24112, vfwd_v=0.24128
    tia_fwd typ_pass_bcs vdd=1.0: dark_code=30, out_fs_v=0.4894, zt_fs_kohm=10.888, zt_top_kohm=10.832, vfwd_rest_v=0.22788, vfwd_v=0.22799
    row forward_bias, met on the schematic: 0.229797 V (at most 0.35) at typ_pass_bcs
    row full_scale_slow_hot, met on the schematic: 11.0456 kohm (at least 10) at typ_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 10.8323 kohm (at least 10) at typ_pass_bcs vdd=1.0

## tia_op at typ_pass_bcs

    signoff sim design/design.toml tia_op --corner typ_pass_bcs --samples 0 --out build/record/crossings/tia_op.typ_pass_bcs --schematic
    tia_op typ_pass_bcs: dark_code=28, ma_id_ua=179.08, ma_gm_ms=3.0577, ma_gmb_ms=0.63381, mb_gm_ms=3.9392, mb_gmb_ms=0.80976, mb_vsd_v=0.15764, load_margin_fs_mv=161.52

## dac at typ_pass_bcs

    signoff sim design/design.toml dac --corner typ_pass_bcs --samples 0 --out build/record/crossings/dac.typ_pass_bcs
    dac typ_pass_bcs: isink_code0_ua=-2.563, isink_code63_ua=9.5959, isink_lsb_na=193.31, isink_code32_ua=3.615
    row dac_low, met on the schematic: -2.562959 uA (at most -2) at typ_pass_bcs
    row dac_high, met on the schematic: 9.595944 uA (at least 6) at typ_pass_bcs

## comparator at typ_pass_bcs

    signoff sim design/design.toml comparator --corner typ_pass_bcs --samples 0 --out build/record/crossings/comparator.typ_pass_bcs
    comparator typ_pass_bcs: wrong=0, err_mv=0.029555, t_dec_ns=3.9962, kick_mv=1.6864, idd_ua=3.2142, cin_off_ff=6.5977, idd_idle_ua=0.0011262, cin_ff=230.16
    row comparator_decision, met on the schematic: 3.99617 ns (at most 10) at typ_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at typ_pass_bcs
    row comparator_input_error, met on the schematic: 0.0295547 mV (at most 2) at typ_pass_bcs

## startup at typ_pass_bcs

    signoff sim design/design.toml startup --corner typ_pass_bcs --samples 0 --out build/record/crossings/startup.typ_pass_bcs
    startup typ_pass_bcs: final_out_v=0.95627, final_ref_v=1.0157, final_vbp_v=0.82044, final_vbn_v=0.2722, final_vbn_dac_v=0.5685, settle_us=4.9002
    row startup, met on the schematic: 4.90018 us (at most 10) at typ_pass_bcs

## tia_ac at slow_pass_bcs

    signoff sim design/design.toml tia_ac --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_ac.slow_pass_bcs
    tia_ac slow_pass_bcs: dark_code=30, vf_v=0.17028, out_minus_in_v=-0.00093135, zt100k=10620, zt_dbohm=80.522, bw_mhz=20.351
    row transimpedance, met on the schematic: 80.5223 dBohm (at least 80) at slow_pass_bcs
    row bandwidth, met on the schematic: 20.3508 MHz (at least 10) at slow_pass_bcs
    row bandwidth_stretch, met on the schematic: 20.3508 MHz (at least 20) at slow_pass_bcs
    row transimpedance_kept, met on the schematic: 80.5223 dBohm (at least 80.5) at slow_pass_bcs
    row bandwidth_kept, met on the schematic: 20.3508 MHz (at least 16.8) at slow_pass_bcs

## tia_loop at slow_pass_bcs

    signoff sim design/design.toml tia_loop --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_loop.slow_pass_bcs
    tia_loop slow_pass_bcs cpd=0.5p: dark_code=30, t_dc_db=21.109, fc_mhz=17.565, pm_deg=66.743
    tia_loop slow_pass_bcs cpd=1p: dark_code=30, t_dc_db=21.109, fc_mhz=15.445, pm_deg=68.227
    tia_loop slow_pass_bcs cpd=2p: dark_code=30, t_dc_db=21.109, fc_mhz=12.489, pm_deg=71.12
    tia_loop slow_pass_bcs cpd=3p: dark_code=30, t_dc_db=21.108, fc_mhz=10.498, pm_deg=73.659
    row phase_margin, met on the schematic: 66.7435 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 66.743 to 73.659

## tia_loop_fs at slow_pass_bcs

    signoff sim design/design.toml tia_loop_fs --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_loop_fs.slow_pass_bcs
    tia_loop_fs slow_pass_bcs cpd=0.5p: dark_code=30, t_dc_db=26.07, fc_mhz=16.644, pm_deg=58.427
    tia_loop_fs slow_pass_bcs cpd=1p: dark_code=30, t_dc_db=26.069, fc_mhz=14.968, pm_deg=59.641
    tia_loop_fs slow_pass_bcs cpd=2p: dark_code=30, t_dc_db=26.069, fc_mhz=12.528, pm_deg=62.151
    tia_loop_fs slow_pass_bcs cpd=3p: dark_code=30, t_dc_db=26.068, fc_mhz=10.812, pm_deg=64.523
    row phase_margin_full_scale, met on the schematic: 58.4274 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 58.427 to 64.523

## tia_step at slow_pass_bcs

    signoff sim design/design.toml tia_step --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_step.slow_pass_bcs
    tia_step slow_pass_bcs cpd=0.5p: dark_code=30, step_rest_mv=10.647, overshoot_rest_pct=7.912, pm_rest_deg=61.011, step_fs_mv=10.802, overshoot_fs_pct=12.223, pm_fs_deg=56.127, pm_deg=56.127
    tia_step slow_pass_bcs cpd=1p: dark_code=30, step_rest_mv=10.648, overshoot_rest_pct=6.7668, pm_rest_deg=62.391, step_fs_mv=10.802, overshoot_fs_pct=11.174, pm_fs_deg=57.278, pm_deg=57.278
    tia_step slow_pass_bcs cpd=2p: dark_code=30, step_rest_mv=10.648, overshoot_rest_pct=4.6106, pm_rest_deg=65.141, step_fs_mv=10.802, overshoot_fs_pct=9.0601, pm_fs_deg=59.668, pm_deg=59.668
    tia_step slow_pass_bcs cpd=3p: dark_code=30, step_rest_mv=10.648, overshoot_rest_pct=2.8512, pm_rest_deg=67.633, step_fs_mv=10.802, overshoot_fs_pct=7.1341, pm_fs_deg=61.944, pm_deg=61.944
    row whole_loop_margin, met on the schematic: 56.1266 deg (at least 45) at slow_pass_bcs cpd=0.5p; 4 values from 56.127 to 61.944

## replica_loop at slow_pass_bcs

    signoff sim design/design.toml replica_loop --corner slow_pass_bcs --samples 0 --out build/record/crossings/replica_loop.slow_pass_bcs
    replica_loop slow_pass_bcs: dark_code=30, t_dc_db=21.575, fc_mhz=2.3657, pm_deg=65.899
    row replica_phase_margin, met on the schematic: 65.8991 deg (at least 45) at slow_pass_bcs

## tia_noise at slow_pass_bcs

    signoff sim design/design.toml tia_noise --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_noise.slow_pass_bcs
    tia_noise slow_pass_bcs: dark_code=30, in_pa=3.4144, contrib_rss_pa=3.4144, in_10k_pa=12.677, in_100k_pa=4.777, in_10m_pa=4.0389, in_band_pa=4.777, in_rms_na=11.125, contrib_1_pa=1.4405, contrib_2_pa=1.14, contrib_3_pa=1.14, contrib_4_pa=1.1188, contrib_5_pa=1.0405, contrib_100k_1_pa=2.4422, contrib_100k_2_pa=1.7668, contrib_100k_3_pa=1.6958
    row noise, met on the schematic: 3.41441 pA/rtHz (at most 5) at slow_pass_bcs
    row noise_stretch, missed on the schematic: 3.41441 pA/rtHz (at most 3) at slow_pass_bcs
    row noise_band, met on the schematic: 4.77704 pA/rtHz (at most 5) at slow_pass_bcs

## tia_pulse at slow_pass_bcs

    signoff sim design/design.toml tia_pulse --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_pulse.slow_pass_bcs
    tia_pulse slow_pass_bcs: dark_code=30, swing_v=0.326, memory_mv=0.5007, memory_5us_mv=0.26113
    row pulse_memory, met on the schematic: 0.500704 mV (at most 2.5) at slow_pass_bcs

## tia_fwd at slow_pass_bcs

    signoff sim design/design.toml tia_fwd --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_fwd.slow_pass_bcs
    tia_fwd slow_pass_bcs: dark_code=30, out_fs_v=0.50276, zt_fs_kohm=10.867, zt_top_kohm=10.835, vfwd_rest_v=0.22232, vfwd_v=0.22236
    tia_fwd slow_pass_bcs temp=85: dark_code=31, out_fs_v=0.47958, zt_fs_kohm=10.95, zt_top_kohm=10.89, vfwd_rest_v=0.23332, vfwd_v=0.23346
    tia_fwd slow_pass_bcs vdd=1.0: dark_code=30, out_fs_v=0.50276, zt_fs_kohm=10.867, zt_top_kohm=10.835, vfwd_rest_v=0.22232, vfwd_v=0.22236
    row forward_bias, met on the schematic: 0.222363 V (at most 0.35) at slow_pass_bcs
    row full_scale_slow_hot, met on the schematic: 10.8898 kohm (at least 10) at slow_pass_bcs temp=85
    row full_scale_fast_low, met on the schematic: 10.8346 kohm (at least 10) at slow_pass_bcs vdd=1.0

## tia_op at slow_pass_bcs

    signoff sim design/design.toml tia_op --corner slow_pass_bcs --samples 0 --out build/record/crossings/tia_op.slow_pass_bcs --schematic
    tia_op slow_pass_bcs: dark_code=30, ma_id_ua=168.97, ma_gm_ms=3.6071, ma_gmb_ms=0.67094, mb_gm_ms=4.5787, mb_gmb_ms=0.85557, mb_vsd_v=0.14404, load_margin_fs_mv=97.429

## dac at slow_pass_bcs

    signoff sim design/design.toml dac --corner slow_pass_bcs --samples 0 --out build/record/crossings/dac.slow_pass_bcs
    dac slow_pass_bcs: isink_code0_ua=-2.496, isink_code63_ua=8.7941, isink_lsb_na=179.51, isink_code32_ua=3.2425
    row dac_low, met on the schematic: -2.495989 uA (at most -2) at slow_pass_bcs
    row dac_high, met on the schematic: 8.794148 uA (at least 6) at slow_pass_bcs

## comparator at slow_pass_bcs

    signoff sim design/design.toml comparator --corner slow_pass_bcs --samples 0 --out build/record/crossings/comparator.slow_pass_bcs
    comparator slow_pass_bcs: wrong=0, err_mv=0.1371, t_dec_ns=6.1896, kick_mv=1.5877, idd_ua=2.3373, cin_off_ff=6.5332, idd_idle_ua=7.5757e-05, cin_ff=229.22
    row comparator_decision, met on the schematic: 6.1896 ns (at most 10) at slow_pass_bcs
    row comparator_errors, met on the schematic: 0 (at most 0) at slow_pass_bcs
    row comparator_input_error, met on the schematic: 0.137097 mV (at most 2) at slow_pass_bcs

## startup at slow_pass_bcs

    signoff sim design/design.toml startup --corner slow_pass_bcs --samples 0 --out build/record/crossings/startup.slow_pass_bcs
    startup slow_pass_bcs: final_out_v=0.77078, final_ref_v=0.82937, final_vbp_v=0.52933, final_vbn_v=0.34768, final_vbn_dac_v=0.5834, settle_us=5.048
    row startup, met on the schematic: 5.04801 us (at most 10) at slow_pass_bcs

## tia_ac at fast_pass_wcs

    signoff sim design/design.toml tia_ac --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_ac.fast_pass_wcs
    tia_ac fast_pass_wcs: dark_code=29, vf_v=0.25915, out_minus_in_v=-0.0024431, zt100k=14126, zt_dbohm=83, bw_mhz=21.261
    row transimpedance, met on the schematic: 83.0003 dBohm (at least 80) at fast_pass_wcs
    row bandwidth, met on the schematic: 21.2612 MHz (at least 10) at fast_pass_wcs
    row bandwidth_stretch, met on the schematic: 21.2612 MHz (at least 20) at fast_pass_wcs
    row transimpedance_kept, met on the schematic: 83.0003 dBohm (at least 80.5) at fast_pass_wcs
    row bandwidth_kept, met on the schematic: 21.2612 MHz (at least 16.8) at fast_pass_wcs

## tia_loop at fast_pass_wcs

    signoff sim design/design.toml tia_loop --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_loop.fast_pass_wcs
    tia_loop fast_pass_wcs cpd=0.5p: dark_code=29, t_dc_db=26.108, fc_mhz=17.897, pm_deg=59.334
    tia_loop fast_pass_wcs cpd=1p: dark_code=29, t_dc_db=26.108, fc_mhz=15.927, pm_deg=60.244
    tia_loop fast_pass_wcs cpd=2p: dark_code=29, t_dc_db=26.107, fc_mhz=13.152, pm_deg=62.436
    tia_loop fast_pass_wcs cpd=3p: dark_code=29, t_dc_db=26.107, fc_mhz=11.257, pm_deg=64.653
    row phase_margin, met on the schematic: 59.3343 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 59.334 to 64.653

## tia_loop_fs at fast_pass_wcs

    signoff sim design/design.toml tia_loop_fs --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_loop_fs.fast_pass_wcs
    tia_loop_fs fast_pass_wcs cpd=0.5p: dark_code=29, t_dc_db=30.305, fc_mhz=16.961, pm_deg=53.296
    tia_loop_fs fast_pass_wcs cpd=1p: dark_code=29, t_dc_db=30.305, fc_mhz=15.203, pm_deg=54.242
    tia_loop_fs fast_pass_wcs cpd=2p: dark_code=29, t_dc_db=30.303, fc_mhz=12.706, pm_deg=56.443
    tia_loop_fs fast_pass_wcs cpd=3p: dark_code=29, t_dc_db=30.301, fc_mhz=10.98, pm_deg=58.675
    row phase_margin_full_scale, met on the schematic: 53.2958 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 53.296 to 58.675

## tia_step at fast_pass_wcs

    signoff sim design/design.toml tia_step --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_step.fast_pass_wcs
    tia_step fast_pass_wcs cpd=0.5p: dark_code=29, step_rest_mv=14.138, overshoot_rest_pct=12.335, pm_rest_deg=56.006, step_fs_mv=14.158, overshoot_fs_pct=16.319, pm_fs_deg=51.811, pm_deg=51.811
    tia_step fast_pass_wcs cpd=1p: dark_code=29, step_rest_mv=14.138, overshoot_rest_pct=11.553, pm_rest_deg=56.86, step_fs_mv=14.159, overshoot_fs_pct=15.435, pm_fs_deg=52.72, pm_deg=52.72
    tia_step fast_pass_wcs cpd=2p: dark_code=29, step_rest_mv=14.139, overshoot_rest_pct=9.6989, pm_rest_deg=58.935, step_fs_mv=14.159, overshoot_fs_pct=13.422, pm_fs_deg=54.836, pm_deg=54.836
    tia_step fast_pass_wcs cpd=3p: dark_code=29, step_rest_mv=14.139, overshoot_rest_pct=7.8755, pm_rest_deg=61.054, step_fs_mv=14.159, overshoot_fs_pct=11.439, pm_fs_deg=56.986, pm_deg=56.986
    row whole_loop_margin, met on the schematic: 51.8114 deg (at least 45) at fast_pass_wcs cpd=0.5p; 4 values from 51.811 to 56.986

## replica_loop at fast_pass_wcs

    signoff sim design/design.toml replica_loop --corner fast_pass_wcs --samples 0 --out build/record/crossings/replica_loop.fast_pass_wcs
    replica_loop fast_pass_wcs: dark_code=29, t_dc_db=26.305, fc_mhz=1.9937, pm_deg=59.325
    row replica_phase_margin, met on the schematic: 59.3249 deg (at least 45) at fast_pass_wcs

## tia_noise at fast_pass_wcs

    signoff sim design/design.toml tia_noise --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_noise.fast_pass_wcs
    tia_noise fast_pass_wcs: dark_code=29, in_pa=3.2669, contrib_rss_pa=3.2669, in_10k_pa=8.9298, in_100k_pa=3.8864, in_10m_pa=4.0609, in_band_pa=4.0609, in_rms_na=10.566, contrib_1_pa=1.2605, contrib_2_pa=1.2604, contrib_3_pa=1.2047, contrib_4_pa=1.1199, contrib_5_pa=0.87848, contrib_100k_1_pa=1.4844, contrib_100k_2_pa=1.4756, contrib_100k_3_pa=1.2045
    row noise, met on the schematic: 3.26692 pA/rtHz (at most 5) at fast_pass_wcs
    row noise_stretch, missed on the schematic: 3.26692 pA/rtHz (at most 3) at fast_pass_wcs
    row noise_band, met on the schematic: 4.06092 pA/rtHz (at most 5) at fast_pass_wcs

## tia_pulse at fast_pass_wcs

    signoff sim design/design.toml tia_pulse --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_pulse.fast_pass_wcs
    tia_pulse fast_pass_wcs: dark_code=29, swing_v=0.4277, memory_mv=0.67297, memory_5us_mv=0.31052
    row pulse_memory, met on the schematic: 0.672974 mV (at most 2.5) at fast_pass_wcs

## tia_fwd at fast_pass_wcs

    signoff sim design/design.toml tia_fwd --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_fwd.fast_pass_wcs
    tia_fwd fast_pass_wcs: dark_code=29, out_fs_v=0.63064, zt_fs_kohm=14.259, zt_top_kohm=14.199, vfwd_rest_v=0.30266, vfwd_v=0.30284
    tia_fwd fast_pass_wcs temp=85: dark_code=29, out_fs_v=0.63064, zt_fs_kohm=14.259, zt_top_kohm=14.199, vfwd_rest_v=0.30266, vfwd_v=0.30284
    tia_fwd fast_pass_wcs vdd=1.0: dark_code=32, out_fs_v=0.32223, zt_fs_kohm=14.024, zt_top_kohm=13.052, vfwd_rest_v=0.29833, vfwd_v=0.29863
    row forward_bias, met on the schematic: 0.302839 V (at most 0.35) at fast_pass_wcs
    row full_scale_slow_hot, met on the schematic: 14.1992 kohm (at least 10) at fast_pass_wcs temp=85
    row full_scale_fast_low, met on the schematic: 13.0518 kohm (at least 10) at fast_pass_wcs vdd=1.0

## tia_op at fast_pass_wcs

    signoff sim design/design.toml tia_op --corner fast_pass_wcs --samples 0 --out build/record/crossings/tia_op.fast_pass_wcs --schematic
    tia_op fast_pass_wcs: dark_code=29, ma_id_ua=195.08, ma_gm_ms=2.8537, ma_gmb_ms=0.71619, mb_gm_ms=3.678, mb_gmb_ms=0.89604, mb_vsd_v=0.23359, load_margin_fs_mv=121.89

## dac at fast_pass_wcs

    signoff sim design/design.toml dac --corner fast_pass_wcs --samples 0 --out build/record/crossings/dac.fast_pass_wcs
    dac fast_pass_wcs: isink_code0_ua=-2.7424, isink_code63_ua=9.4555, isink_lsb_na=193.94, isink_code32_ua=3.4543
    row dac_low, met on the schematic: -2.742355 uA (at most -2) at fast_pass_wcs
    row dac_high, met on the schematic: 9.455542 uA (at least 6) at fast_pass_wcs

## comparator at fast_pass_wcs

    signoff sim design/design.toml comparator --corner fast_pass_wcs --samples 0 --out build/record/crossings/comparator.fast_pass_wcs
    comparator fast_pass_wcs: wrong=0, err_mv=0.044912, t_dec_ns=3.6513, kick_mv=1.9898, idd_ua=4.3089, cin_off_ff=8.0512, idd_idle_ua=0.044451, cin_ff=273.84
    row comparator_decision, met on the schematic: 3.65135 ns (at most 10) at fast_pass_wcs
    row comparator_errors, met on the schematic: 0 (at most 0) at fast_pass_wcs
    row comparator_input_error, met on the schematic: 0.0449121 mV (at most 2) at fast_pass_wcs

## startup at fast_pass_wcs

    signoff sim design/design.toml startup --corner fast_pass_wcs --samples 0 --out build/record/crossings/startup.fast_pass_wcs
    startup fast_pass_wcs: final_out_v=0.97677, final_ref_v=1.0582, final_vbp_v=1.0522, final_vbn_v=0.20313, final_vbn_dac_v=0.55711, settle_us=5.8679
    row startup, met on the schematic: 5.86786 us (at most 10) at fast_pass_wcs
