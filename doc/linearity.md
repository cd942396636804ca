# DAC linearity

Written by `design/record.py linearity` at commit 9102ea3 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The DAC and its pedestal with the bias cell, `in` held at the well level, at each of the 64 codes (schematic). DNL and INL are in LSB, against the line through the end points.

## dac_sweep at typ

    signoff sim design/design.toml dac_sweep --corner typ --samples 0 --out build/record/linearity/dac_sweep.typ
    dac_sweep typ: lsb_na=198.35, dnl_lsb=0.0061451, inl_lsb=0.046758

## dac_sweep at slow

    signoff sim design/design.toml dac_sweep --corner slow --samples 0 --out build/record/linearity/dac_sweep.slow
    dac_sweep slow: lsb_na=190.81, dnl_lsb=0.022356, inl_lsb=0.064175

## dac_sweep at fast

    signoff sim design/design.toml dac_sweep --corner fast --samples 0 --out build/record/linearity/dac_sweep.fast
    dac_sweep fast: lsb_na=213.56, dnl_lsb=0.0053759, inl_lsb=0.040731
