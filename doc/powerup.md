# Power-up

Written by `design/record.py powerup` at commit 0c526c8 on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The supply, ibias and the 3 uA dark current ramp up from zero in 1 us or 100 us; rst_n rises 10 us after the supply reaches 90 %, the earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it. The search then runs on the extracted core.

## powerup at typ, tramp=1u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u --at tramp=1u
    powerup typ tramp=1u: code=27, cal_us=1.4202, err_mv=1.4718, vfwd_v=0.22108
    row powerup_forward_bias, met on the schematic: 0.221083 V (at most 0.35) at typ tramp=1u

## powerup at typ, tramp=100u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u --at tramp=100u
    powerup typ tramp=100u: code=28, cal_us=1.4202, err_mv=0.15268, vfwd_v=0.37012
    row powerup_forward_bias, missed on the schematic: 0.370116 V (at most 0.35) at typ tramp=100u
    FAILED (exit 1): erup typ tramp=100u: code=28, cal_us=1.4202, err_mv=0.15268, vfwd_v=0.37012
row powerup_forward_bias, missed on the schematic: 0.370116 V (at most 0.35) at typ tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.typ.tramp_100u/spec

## powerup at slow, tramp=1u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u --at tramp=1u
    powerup slow tramp=1u: code=28, cal_us=1.4202, err_mv=1.1235, vfwd_v=0.22735
    row powerup_forward_bias, met on the schematic: 0.227354 V (at most 0.35) at slow tramp=1u

## powerup at slow, tramp=100u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u --at tramp=100u
    powerup slow tramp=100u: code=28, cal_us=1.4202, err_mv=1.9467, vfwd_v=0.47582
    row powerup_forward_bias, missed on the schematic: 0.475822 V (at most 0.35) at slow tramp=100u
    FAILED (exit 1): up slow tramp=100u: code=28, cal_us=1.4202, err_mv=1.9467, vfwd_v=0.47582
row powerup_forward_bias, missed on the schematic: 0.475822 V (at most 0.35) at slow tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.slow.tramp_100u/spec

## powerup at fast, tramp=1u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u --at tramp=1u
    powerup fast tramp=1u: code=26, cal_us=1.4202, err_mv=1.3533, vfwd_v=0.21748
    row powerup_forward_bias, met on the schematic: 0.217475 V (at most 0.35) at fast tramp=1u

## powerup at fast, tramp=100u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u --at tramp=100u
    powerup fast tramp=100u: code=26, cal_us=1.4202, err_mv=2.0658, vfwd_v=0.22075
    row powerup_forward_bias, met on the schematic: 0.220748 V (at most 0.35) at fast tramp=100u
