# Power-up

Written by `design/record.py powerup` at commit 9102ea3 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The supply, ibias and the 3 uA dark current ramp up from zero in 1 us or 100 us; rst_n rises 10 us after the supply reaches 90 %, the earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it. The search then runs on the extracted core.

## powerup at typ, tramp=1u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u --at tramp=1u
    powerup typ tramp=1u: code=27, cal_us=0.97021, err_mv=0.12193, vfwd_v=0.22085
    row powerup_forward_bias, met on the schematic: 0.220854 V (at most 0.35) at typ tramp=1u

## powerup at typ, tramp=100u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u --at tramp=100u
    powerup typ tramp=100u: code=27, cal_us=0.97021, err_mv=0.12302, vfwd_v=0.37015
    row powerup_forward_bias, missed on the schematic: 0.37015 V (at most 0.35) at typ tramp=100u
    FAILED (exit 1): erup typ tramp=100u: code=27, cal_us=0.97021, err_mv=0.12302, vfwd_v=0.37015
row powerup_forward_bias, missed on the schematic: 0.37015 V (at most 0.35) at typ tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.typ.tramp_100u/spec

## powerup at slow, tramp=1u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u --at tramp=1u
    powerup slow tramp=1u: code=28, cal_us=0.97024, err_mv=0.21222, vfwd_v=0.2273
    row powerup_forward_bias, met on the schematic: 0.227298 V (at most 0.35) at slow tramp=1u

## powerup at slow, tramp=100u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u --at tramp=100u
    powerup slow tramp=100u: code=28, cal_us=0.97024, err_mv=0.21126, vfwd_v=0.47585
    row powerup_forward_bias, missed on the schematic: 0.475846 V (at most 0.35) at slow tramp=100u
    FAILED (exit 1):  slow tramp=100u: code=28, cal_us=0.97024, err_mv=0.21126, vfwd_v=0.47585
row powerup_forward_bias, missed on the schematic: 0.475846 V (at most 0.35) at slow tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.slow.tramp_100u/spec

## powerup at fast, tramp=1u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u --at tramp=1u
    powerup fast tramp=1u: code=26, cal_us=0.97021, err_mv=0.52705, vfwd_v=0.21737
    row powerup_forward_bias, met on the schematic: 0.217367 V (at most 0.35) at fast tramp=1u

## powerup at fast, tramp=100u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u --at tramp=100u
    powerup fast tramp=100u: code=26, cal_us=0.97021, err_mv=0.52623, vfwd_v=0.22085
    row powerup_forward_bias, met on the schematic: 0.220847 V (at most 0.35) at fast tramp=100u
