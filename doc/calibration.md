# Calibration against the model

Written by `design/record.py calibration` at commit cd4ea5d on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The search in d_cosim against the behavioural model at its typical parameters, over dark currents from -3 uA to 12.6 uA in steps of 40 nA (a fifth of an LSB), 64 calibrations a run. Each calibration must end with done high and its code within one LSB of the code at which the dac meets the dark current, or at the end of the range beyond which that code lies.

## search_model at typ, start=-3u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_-3u.step_40n.cases_64 --at start=-3u --at step=40n --at cases=64
    search_model typ cases=64.0 start=-3u step=40n: failures=1
    row search_model_failures, missed on the schematic: 1 (at most 0) at typ cases=64.0 start=-3u step=40n
    FAILED (exit 1): search_model typ cases=64.0 start=-3u step=40n: failures=1
row search_model_failures, missed on the schematic: 1 (at most 0) at typ cases=64.0 start=-3u step=40n
Not a sign-off. Schematic of sg13g2_buf_1; runs in build/record/calibration/search_model.typ.start_-3u.step_40n.cases_64/spec

## search_model at typ, start=-0.44u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_-0.44u.step_40n.cases_64 --at start=-0.44u --at step=40n --at cases=64
    search_model typ cases=64.0 start=-0.44u step=40n: failures=0
    row search_model_failures, met on the schematic: 0 (at most 0) at typ cases=64.0 start=-0.44u step=40n

## search_model at typ, start=2.12u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_2.12u.step_40n.cases_64 --at start=2.12u --at step=40n --at cases=64
    search_model typ cases=64.0 start=2.12u step=40n: failures=0
    row search_model_failures, met on the schematic: 0 (at most 0) at typ cases=64.0 start=2.12u step=40n

## search_model at typ, start=4.68u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_4.68u.step_40n.cases_64 --at start=4.68u --at step=40n --at cases=64
    search_model typ cases=64.0 start=4.68u step=40n: failures=0
    row search_model_failures, met on the schematic: 0 (at most 0) at typ cases=64.0 start=4.68u step=40n

## search_model at typ, start=7.24u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_7.24u.step_40n.cases_64 --at start=7.24u --at step=40n --at cases=64
    search_model typ cases=64.0 start=7.24u step=40n: failures=0
    row search_model_failures, met on the schematic: 0 (at most 0) at typ cases=64.0 start=7.24u step=40n

## search_model at typ, start=9.8u step=40n cases=64

    signoff sim design/design.toml search_model --corner typ --samples 0 --out build/record/calibration/search_model.typ.start_9.8u.step_40n.cases_64 --at start=9.8u --at step=40n --at cases=64
    search_model typ cases=64.0 start=9.8u step=40n: failures=0
    row search_model_failures, met on the schematic: 0 (at most 0) at typ cases=64.0 start=9.8u step=40n
