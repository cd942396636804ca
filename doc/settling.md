# Settling after calibration

Written by `design/record.py settling` at commit 9102ea3 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The chain without its pulse, followed for 60 us after done (five time constants of the slowest line the search depends on), on the extracted core: out - ref from 0.25 us to 55 us after done, beside the operating point at the code found that the chain's settled rows read (tail_to_op_mv is their difference at the run's end), and how far the DAC's and the pedestal's lines, the load line and the gate line move after done.

## settling at typ

    signoff sim design/design.toml settling --corner typ --samples 0 --out build/record/settling/settling.typ
    settling typ: code=27, err_0p25us_mv=-0.21167, err_1us_mv=-0.13589, err_3us_mv=-0.11456, err_10us_mv=-0.11598, err_30us_mv=-0.11851, err_55us_mv=-0.11927, err_mv=0.11946, err_signed_mv=-0.11946, drift_mv=0.09221, tail_to_op_mv=0.00013389, vbn_after_done_mv=0.12671, vbn_dac_after_done_mv=0.039163, vbp_ped_after_done_mv=0.031298, vbp_after_done_mv=0.13456

## settling at slow

    signoff sim design/design.toml settling --corner slow --samples 0 --out build/record/settling/settling.slow
    settling slow: code=28, err_0p25us_mv=0.14507, err_1us_mv=0.2023, err_3us_mv=0.21702, err_10us_mv=0.21691, err_30us_mv=0.21638, err_55us_mv=0.21619, err_mv=0.21613, err_signed_mv=0.21613, drift_mv=0.071062, tail_to_op_mv=4.2618e-05, vbn_after_done_mv=0.12897, vbn_dac_after_done_mv=0.013305, vbp_ped_after_done_mv=0.0065734, vbp_after_done_mv=0.088604

## settling at fast

    signoff sim design/design.toml settling --corner fast --samples 0 --out build/record/settling/settling.fast
    settling fast: code=26, err_0p25us_mv=0.42958, err_1us_mv=0.51178, err_3us_mv=0.53636, err_10us_mv=0.53897, err_30us_mv=0.54112, err_55us_mv=0.54164, err_mv=0.5417, err_signed_mv=0.5417, drift_mv=0.11212, tail_to_op_mv=-3.6659e-05, vbn_after_done_mv=-0.070962, vbn_dac_after_done_mv=0.054549, vbp_ped_after_done_mv=0.077223, vbp_after_done_mv=0.16596
