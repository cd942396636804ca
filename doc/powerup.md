# Power-up

Written by `design/record.py powerup` at commit 26dd0e0-dirty on 2026-12-24, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The supply, ibias and the 3 uA dark current ramp up from zero in 1 us or 100 us; rst_n rises 10 us after the supply reaches 90 %, the earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it. The search then runs on the extracted core.

## powerup at typ, tramp=1u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u --at tramp=1u
    powerup typ tramp=1u: code=28, cal_us=1.4203, err_mv=1.5761, vfwd_v=0.19159

## powerup at typ, tramp=100u

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u --at tramp=100u
    powerup typ tramp=100u: code=28, cal_us=1.4203, err_mv=1.5011, vfwd_v=0.19126

## powerup at slow, tramp=1u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u --at tramp=1u
    powerup slow tramp=1u: code=31, cal_us=1.4203, err_mv=0.41907, vfwd_v=0.19969

## powerup at slow, tramp=100u

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u --at tramp=100u
    powerup slow tramp=100u: code=31, cal_us=1.4203, err_mv=0.040445, vfwd_v=0.19911

## powerup at fast, tramp=1u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u --at tramp=1u
    powerup fast tramp=1u: code=27, cal_us=1.4202, err_mv=1.5057, vfwd_v=0.18774

## powerup at fast, tramp=100u

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u --at tramp=100u
    powerup fast tramp=100u: code=27, cal_us=1.4202, err_mv=1.4507, vfwd_v=0.18736
