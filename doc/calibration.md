# Calibration against the model

Written by `design/record.py calibration` at commit 0c526c8 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The search in d_cosim against the behavioural model, fitted to the transistors at typ in the same run of the model bench, over dark currents from -3 uA to 12.6 uA in steps of 40 nA (a fifth of an LSB), 64 calibrations a run. Each calibration must end with done high and its code within one LSB of the code at which the dac meets the dark current, or at the end of the range beyond which that code lies.

## model at typ, search_start=-3u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_-3u.search_step_40n.search_cases_64 --at search_start=-3u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=-3u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=-3u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=-3u search_step=40n

## model at typ, search_start=-0.44u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_-0.44u.search_step_40n.search_cases_64 --at search_start=-0.44u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=-0.44u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=-0.44u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=-0.44u search_step=40n

## model at typ, search_start=2.12u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_2.12u.search_step_40n.search_cases_64 --at search_start=2.12u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=2.12u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=2.12u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=2.12u search_step=40n

## model at typ, search_start=4.68u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_4.68u.search_step_40n.search_cases_64 --at search_start=4.68u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=4.68u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=4.68u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=4.68u search_step=40n

## model at typ, search_start=7.24u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_7.24u.search_step_40n.search_cases_64 --at search_start=7.24u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=7.24u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=7.24u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=7.24u search_step=40n

## model at typ, search_start=9.8u search_step=40n search_cases=64

    signoff sim design/design.toml model --corner typ --samples 0 --out build/record/calibration/model.typ.search_start_9.8u.search_step_40n.search_cases_64 --at search_start=9.8u --at search_step=40n --at search_cases=64
    model typ search_cases=64.0 search_start=9.8u search_step=40n: bw_mhz=19.863, bw_transistor_mhz=19.814, bw_error_pct=0.24188, bw_low_cpd_transistor_mhz=27.612, bw_low_cpd_mhz=27.674, bw_error_low_cpd_pct=0.22536, bw_high_cpd_transistor_mhz=16.613, bw_high_cpd_mhz=16.659, bw_error_high_cpd_pct=0.27324, zt_error_db=0.024897, noise_error_pct=3.9352, noise_100k_transistor_pa=4.3705, noise_100k_pa=4.3864, noise_error_100k_pct=0.36258, noise_10m_transistor_pa=4.3366, noise_10m_pa=4.5486, noise_error_10m_pct=4.8892, overshoot_pct=6.4063, overshoot_transistor_pct=10.112, vdd_in_step_v=0.1307, vdd_in_step_transistor_v=0.13127, search_failures=0, fit_error_pct=0.17478, noise_fit_error_pct=4.589, clip_fit_error_mv=3.2526, clip_in_error_mv=17.341, gmb_ms=0.73002, ro_kohm=19.428, rf_kohm=14.43, rf_dc_kohm=14.411 and 24 more
    row model_bandwidth, met on the schematic: 0.241884 % (at most 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row model_own_bandwidth, met on the schematic: 19.8625 MHz (at least 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row model_bandwidth_low_cpd, met on the schematic: 0.225363 % (at most 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row model_bandwidth_high_cpd, met on the schematic: 0.273241 % (at most 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row model_noise_100k, met on the schematic: 0.362579 % (at most 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row model_noise_10m, met on the schematic: 4.88916 % (at most 10) at typ search_cases=64.0 search_start=9.8u search_step=40n
    row search_model_failures, met on the schematic: 0 (at most 0) at typ search_cases=64.0 search_start=9.8u search_step=40n
