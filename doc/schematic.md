# The core as a schematic

Written by `design/record.py schematic` at commit d9e8b19-dirty on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The benches of the TIA's rows and the chain at the three corners with the core as its schematic (`--schematic`: kit devices only, no wiring or well capacitance), beside the extracted figures of the CI run, for the datasheet.

## tia_ac at typ

    signoff sim design/design.toml tia_ac --corner typ --samples 0 --out build/record/schematic/tia_ac.typ --schematic
    tia_ac typ: dark_code=29, vf_v=0.1899, out_minus_in_v=0.002457, zt100k=12875, zt_dbohm=82.195, bw_mhz=18.727
    row transimpedance, met on the schematic: 82.1948 dBohm (at least 80) at typ
    row bandwidth, met on the schematic: 18.7274 MHz (at least 10) at typ
    row bandwidth_stretch, missed on the schematic: 18.7274 MHz (at least 20) at typ

## tia_loop at typ

    signoff sim design/design.toml tia_loop --corner typ --samples 0 --out build/record/schematic/tia_loop.typ --schematic
    tia_loop typ cpd=0.5p: dark_code=29, t_dc_db=17.942, fc_mhz=16.273, pm_deg=73.074
    tia_loop typ cpd=1p: dark_code=29, t_dc_db=17.942, fc_mhz=14.177, pm_deg=74.241
    tia_loop typ cpd=2p: dark_code=29, t_dc_db=17.941, fc_mhz=11.305, pm_deg=76.754
    tia_loop typ cpd=3p: dark_code=29, t_dc_db=17.941, fc_mhz=9.4103, pm_deg=79.031
    row phase_margin, met on the schematic: 73.074 deg (at least 45) at typ cpd=0.5p; 4 values from 73.074 to 79.031

## replica_loop at typ

    signoff sim design/design.toml replica_loop --corner typ --samples 0 --out build/record/schematic/replica_loop.typ --schematic
    replica_loop typ: dark_code=29, t_dc_db=21.881, fc_mhz=7.9453, pm_deg=63.526
    row replica_phase_margin, met on the schematic: 63.5261 deg (at least 45) at typ

## tia_noise at typ

    signoff sim design/design.toml tia_noise --corner typ --samples 0 --out build/record/schematic/tia_noise.typ --schematic
    tia_noise typ: dark_code=29, in_pa=2.0004, contrib_rss_pa=2.0004, contrib_1_pa=1.1002, contrib_2_pa=0.73461, contrib_3_pa=0.47758, contrib_4_pa=0.46048, contrib_5_pa=0.4573
    row noise, met on the schematic: 2.00044 pA/rtHz (at most 5) at typ
    row noise_stretch, met on the schematic: 2.00044 pA/rtHz (at most 3) at typ

## tia_fwd at typ

    signoff sim design/design.toml tia_fwd --corner typ --samples 0 --out build/record/schematic/tia_fwd.typ --schematic
    tia_fwd typ: dark_code=29, out_fs_v=0.59746, zt_fs_kohm=13.837, zt_top_kohm=13.91, vfwd_rest_v=0.20485, vfwd_v=0.20562
    tia_fwd typ temp=85: dark_code=29, out_fs_v=0.58049, zt_fs_kohm=13.961, zt_top_kohm=14.028, vfwd_rest_v=0.21507, vfwd_v=0.21594
    tia_fwd typ vdd=1.0: dark_code=31, out_fs_v=0.39836, zt_fs_kohm=13.806, zt_top_kohm=13.865, vfwd_rest_v=0.20327, vfwd_v=0.20402
    row forward_bias, met on the schematic: 0.205618 V (at most 0.35) at typ
    row full_scale_slow_hot, met on the schematic: 14.028 kohm (at least 10) at typ temp=85
    row full_scale_fast_low, met on the schematic: 13.8652 kohm (at least 10) at typ vdd=1.0

## startup at typ

    signoff sim design/design.toml startup --corner typ --samples 0 --out build/record/schematic/startup.typ --schematic
    startup typ: final_out_v=0.93725, final_ref_v=1.0126, final_vbp_v=0.81343, final_vbn_v=0.2722, settle_us=1.4304
    row startup, met on the schematic: 1.43039 us (at most 10) at typ

## chain at typ

    signoff sim design/design.toml chain --corner typ --samples 0 --out build/record/schematic/chain.typ --schematic
    chain typ: code=28, err_precal_mv=75.329, cal_us=1.4203, err_mv=2.5503, idd_ua=412.71, zt_kohm=13.242, ref_shift_mv=0.67481, vfwd_v=0.19993
    row chain_typ, met on the schematic: 13.2423 kohm (at least 10) at typ
    row chain, met on the schematic: 13.2423 kohm (at least 10) at typ
    row cal_error, met on the schematic: 2.55035 mV (at most 20) at typ
    row cal_time, met on the schematic: 1.42025 us (at most 2) at typ
    row supply_current, met on the schematic: 412.712 uA (at most 500) at typ
    row offset_precal, measured on the schematic: 75.3287 mV (no limit) at typ
    row reference_shift, met on the schematic: 0.674812 mV (at most 3) at typ

## tia_ac at slow

    signoff sim design/design.toml tia_ac --corner slow --samples 0 --out build/record/schematic/tia_ac.slow --schematic
    tia_ac slow: dark_code=30, vf_v=0.19559, out_minus_in_v=-0.0014509, zt100k=14658, zt_dbohm=83.321, bw_mhz=20.985
    row transimpedance, met on the schematic: 83.3213 dBohm (at least 80) at slow
    row bandwidth, met on the schematic: 20.9852 MHz (at least 10) at slow
    row bandwidth_stretch, met on the schematic: 20.9852 MHz (at least 20) at slow

## tia_loop at slow

    signoff sim design/design.toml tia_loop --corner slow --samples 0 --out build/record/schematic/tia_loop.slow --schematic
    tia_loop slow cpd=0.5p: dark_code=30, t_dc_db=20.798, fc_mhz=17.891, pm_deg=67.727
    tia_loop slow cpd=1p: dark_code=30, t_dc_db=20.797, fc_mhz=15.645, pm_deg=68.272
    tia_loop slow cpd=2p: dark_code=30, t_dc_db=20.796, fc_mhz=12.594, pm_deg=70.168
    tia_loop slow cpd=3p: dark_code=30, t_dc_db=20.795, fc_mhz=10.579, pm_deg=72.241
    row phase_margin, met on the schematic: 67.7267 deg (at least 45) at slow cpd=0.5p; 4 values from 67.727 to 72.241

## replica_loop at slow

    signoff sim design/design.toml replica_loop --corner slow --samples 0 --out build/record/schematic/replica_loop.slow --schematic
    replica_loop slow: dark_code=30, t_dc_db=27.396, fc_mhz=8.0401, pm_deg=56.749
    row replica_phase_margin, met on the schematic: 56.7495 deg (at least 45) at slow

## tia_noise at slow

    signoff sim design/design.toml tia_noise --corner slow --samples 0 --out build/record/schematic/tia_noise.slow --schematic
    tia_noise slow: dark_code=30, in_pa=1.8296, contrib_rss_pa=1.8296, contrib_1_pa=0.91753, contrib_2_pa=0.81643, contrib_3_pa=0.50882, contrib_4_pa=0.40703, contrib_5_pa=0.36986
    row noise, met on the schematic: 1.82955 pA/rtHz (at most 5) at slow
    row noise_stretch, met on the schematic: 1.82955 pA/rtHz (at most 3) at slow

## tia_fwd at slow

    signoff sim design/design.toml tia_fwd --corner slow --samples 0 --out build/record/schematic/tia_fwd.slow --schematic
    tia_fwd slow: dark_code=30, out_fs_v=0.33487, zt_fs_kohm=15.603, zt_top_kohm=15.621, vfwd_rest_v=0.21798, vfwd_v=0.21856
    tia_fwd slow temp=85: dark_code=32, out_fs_v=0.32384, zt_fs_kohm=15.473, zt_top_kohm=14.719, vfwd_rest_v=0.22878, vfwd_v=0.22974
    tia_fwd slow vdd=1.0: dark_code=30, out_fs_v=0.33487, zt_fs_kohm=15.603, zt_top_kohm=15.621, vfwd_rest_v=0.21798, vfwd_v=0.21856
    row forward_bias, met on the schematic: 0.21856 V (at most 0.35) at slow
    row full_scale_slow_hot, met on the schematic: 14.7194 kohm (at least 10) at slow temp=85
    row full_scale_fast_low, met on the schematic: 15.6207 kohm (at least 10) at slow vdd=1.0

## startup at slow

    signoff sim design/design.toml startup --corner slow --samples 0 --out build/record/schematic/startup.slow --schematic
    startup slow: final_out_v=0.72011, final_ref_v=0.805, final_vbp_v=0.5037, final_vbn_v=0.34768, settle_us=5.9416
    row startup, met on the schematic: 5.94164 us (at most 10) at slow

## chain at slow

    signoff sim design/design.toml chain --corner slow --samples 0 --out build/record/schematic/chain.slow --schematic
    chain slow: code=31, err_precal_mv=84.892, cal_us=1.4203, err_mv=1.6174, idd_ua=402.43, zt_kohm=14.873, ref_shift_mv=1.905, vfwd_v=0.21244
    row chain_typ, met on the schematic: 14.8725 kohm (at least 10) at slow
    row chain, met on the schematic: 14.8725 kohm (at least 10) at slow
    row cal_error, met on the schematic: 1.61735 mV (at most 20) at slow
    row cal_time, met on the schematic: 1.4203 us (at most 2) at slow
    row supply_current, met on the schematic: 402.43 uA (at most 500) at slow
    row offset_precal, measured on the schematic: 84.8923 mV (no limit) at slow
    row reference_shift, met on the schematic: 1.90504 mV (at most 3) at slow

## tia_ac at fast

    signoff sim design/design.toml tia_ac --corner fast --samples 0 --out build/record/schematic/tia_ac.fast --schematic
    tia_ac fast: dark_code=29, vf_v=0.19043, out_minus_in_v=0.0047289, zt100k=11420, zt_dbohm=81.153, bw_mhz=18.256
    row transimpedance, met on the schematic: 81.153 dBohm (at least 80) at fast
    row bandwidth, met on the schematic: 18.2562 MHz (at least 10) at fast
    row bandwidth_stretch, missed on the schematic: 18.2562 MHz (at least 20) at fast

## tia_loop at fast

    signoff sim design/design.toml tia_loop --corner fast --samples 0 --out build/record/schematic/tia_loop.fast --schematic
    tia_loop fast cpd=0.5p: dark_code=29, t_dc_db=16.447, fc_mhz=16.005, pm_deg=77.078
    tia_loop fast cpd=1p: dark_code=29, t_dc_db=16.446, fc_mhz=13.959, pm_deg=78.416
    tia_loop fast cpd=2p: dark_code=29, t_dc_db=16.446, fc_mhz=11.129, pm_deg=80.987
    tia_loop fast cpd=3p: dark_code=29, t_dc_db=16.445, fc_mhz=9.2515, pm_deg=83.172
    row phase_margin, met on the schematic: 77.0777 deg (at least 45) at fast cpd=0.5p; 4 values from 77.078 to 83.172

## replica_loop at fast

    signoff sim design/design.toml replica_loop --corner fast --samples 0 --out build/record/schematic/replica_loop.fast --schematic
    replica_loop fast: dark_code=29, t_dc_db=19.459, fc_mhz=8.5121, pm_deg=67.912
    row replica_phase_margin, met on the schematic: 67.9122 deg (at least 45) at fast

## tia_noise at fast

    signoff sim design/design.toml tia_noise --corner fast --samples 0 --out build/record/schematic/tia_noise.fast --schematic
    tia_noise fast: dark_code=29, in_pa=2.1956, contrib_rss_pa=2.1956, contrib_1_pa=1.2673, contrib_2_pa=0.68166, contrib_3_pa=0.66233, contrib_4_pa=0.5388, contrib_5_pa=0.46072
    row noise, met on the schematic: 2.19561 pA/rtHz (at most 5) at fast
    row noise_stretch, met on the schematic: 2.19561 pA/rtHz (at most 3) at fast

## tia_fwd at fast

    signoff sim design/design.toml tia_fwd --corner fast --samples 0 --out build/record/schematic/tia_fwd.fast --schematic
    tia_fwd fast: dark_code=29, out_fs_v=0.76401, zt_fs_kohm=12.343, zt_top_kohm=12.457, vfwd_rest_v=0.19926, vfwd_v=0.20009
    tia_fwd fast temp=85: dark_code=29, out_fs_v=0.76401, zt_fs_kohm=12.343, zt_top_kohm=12.457, vfwd_rest_v=0.19926, vfwd_v=0.20009
    tia_fwd fast vdd=1.0: dark_code=33, out_fs_v=0.44977, zt_fs_kohm=12.286, zt_top_kohm=12.356, vfwd_rest_v=0.19653, vfwd_v=0.19742
    row forward_bias, met on the schematic: 0.200088 V (at most 0.35) at fast
    row full_scale_slow_hot, met on the schematic: 12.457 kohm (at least 10) at fast temp=85
    row full_scale_fast_low, met on the schematic: 12.356 kohm (at least 10) at fast vdd=1.0

## startup at fast

    signoff sim design/design.toml startup --corner fast --samples 0 --out build/record/schematic/startup.fast --schematic
    startup fast: final_out_v=1.0671, final_ref_v=1.136, final_vbp_v=1.0353, final_vbn_v=0.20313, settle_us=1.1194
    row startup, met on the schematic: 1.11939 us (at most 10) at fast

## chain at fast

    signoff sim design/design.toml chain --corner fast --samples 0 --out build/record/schematic/chain.fast --schematic
    chain fast: code=27, err_precal_mv=68.847, cal_us=1.4202, err_mv=2.44, idd_ua=439.91, zt_kohm=11.89, ref_shift_mv=0.51314, vfwd_v=0.19345
    row chain_typ, met on the schematic: 11.89 kohm (at least 10) at fast
    row chain, met on the schematic: 11.89 kohm (at least 10) at fast
    row cal_error, met on the schematic: 2.43999 mV (at most 20) at fast
    row cal_time, met on the schematic: 1.42023 us (at most 2) at fast
    row supply_current, met on the schematic: 439.912 uA (at most 500) at fast
    row offset_precal, measured on the schematic: 68.847 mV (no limit) at fast
    row reference_shift, met on the schematic: 0.513136 mV (at most 3) at fast
