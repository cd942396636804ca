# Power-up

Written by `design/record.py powerup` at commit 466402f-dirty on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The supply, ibias and the 3 uA dark current ramp up from zero in 1 us or 100 us; rst_n rises 10 us after the supply reaches 90 %, the earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it. The search then runs on the extracted core.

## powerup at typ, tramp=1u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u --at tramp=1u
    powerup typ tramp=1u: code=28, cal_us=1.4203, err_mv=0.39695, vfwd_v=0.2248

## powerup at typ, tramp=100u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u --at tramp=100u
    powerup typ tramp=100u: code=28, cal_us=1.4203, err_mv=1.0143, vfwd_v=0.21868

## powerup at slow, tramp=1u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u --at tramp=1u
    powerup slow tramp=1u: code=30, cal_us=1.4203, err_mv=1.2118, vfwd_v=0.22991

## powerup at slow, tramp=100u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u --at tramp=100u
    powerup slow tramp=100u: code=30, cal_us=1.4203, err_mv=2.0364, vfwd_v=0.22564

## powerup at fast, tramp=1u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u --at tramp=1u
    powerup fast tramp=1u: code=27, cal_us=1.4202, err_mv=0.31348, vfwd_v=0.22496

## powerup at fast, tramp=100u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u --at tramp=100u
    powerup fast tramp=100u: code=27, cal_us=1.4202, err_mv=0.87017, vfwd_v=0.22262
