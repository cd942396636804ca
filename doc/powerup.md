# Start-up and power-up

Written by `design/record.py powerup` at commit 0821372 on 2026-12-25, from `signoff sim design/design.toml` runs, one a line below. Rows are the configuration's own, judged at each run's corner.

The supply and the 3 uA dark current ramp up from zero in 1 us or 100 us. ibias comes from one of two sources on the same supply (benches/ibias_ramp.inc): ibias_mirror=0, a current rising in proportion to vdd from 0 V to 10 uA at the ramp's end; ibias_mirror=1, a pMOS mirror on vdd, which passes nothing until vdd clears a pMOS threshold. The startup bench holds rst_n low; in the powerup bench rst_n rises 10 us after the supply reaches 90 %, the earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it, so the search runs. The core is the extracted one.

## startup at typ, tramp=1u ibias_mirror=0

    signoff sim design/design.toml startup --corner typ --samples 0 --out build/record/powerup/startup.typ.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    startup typ ibias_mirror=0.0 tramp=1u: final_out_v=1.1716, final_ref_v=1.1724, final_vbp_v=0.82583, final_vbn_v=0.2722, final_vbn_dac_v=0.57246, settle_us=4.0353, vfwd_v=0.10969
    row startup, met on the schematic: 4.03528 us (at most 10) at typ ibias_mirror=0.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.109692 V (at most 0.35) at typ ibias_mirror=0.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.109692 V (at most 0.35) at typ ibias_mirror=0.0 tramp=1u
    row startup_mirror, met on the schematic: 4.03528 us (at most 10) at typ ibias_mirror=0.0 tramp=1u

## startup at typ, tramp=1u ibias_mirror=1

    signoff sim design/design.toml startup --corner typ --samples 0 --out build/record/powerup/startup.typ.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    startup typ ibias_mirror=1.0 tramp=1u: final_out_v=1.1711, final_ref_v=1.172, final_vbp_v=0.82589, final_vbn_v=0.27297, final_vbn_dac_v=0.57524, settle_us=3.9524, vfwd_v=0.14146
    row startup, met on the schematic: 3.95244 us (at most 10) at typ ibias_mirror=1.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.141459 V (at most 0.35) at typ ibias_mirror=1.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.141459 V (at most 0.35) at typ ibias_mirror=1.0 tramp=1u
    row startup_mirror, met on the schematic: 3.95244 us (at most 10) at typ ibias_mirror=1.0 tramp=1u

## startup at typ, tramp=100u ibias_mirror=0

    signoff sim design/design.toml startup --corner typ --samples 0 --out build/record/powerup/startup.typ.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    startup typ ibias_mirror=0.0 tramp=100u: final_out_v=1.1716, final_ref_v=1.1724, final_vbp_v=0.82583, final_vbn_v=0.2722, final_vbn_dac_v=0.57246, settle_us=10.287, vfwd_v=0.37015
    row startup, missed on the schematic: 10.2873 us (at most 10) at typ ibias_mirror=0.0 tramp=100u
    row startup_forward_bias, missed on the schematic: 0.370153 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
    row startup_forward_bias_mirror, missed on the schematic: 0.370153 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
    row startup_mirror, missed on the schematic: 10.2873 us (at most 10) at typ ibias_mirror=0.0 tramp=100u
    FAILED (exit 1): tic: 0.370153 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
row startup_mirror, missed on the schematic: 10.2873 us (at most 10) at typ ibias_mirror=0.0 tramp=100u
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/powerup/startup.typ.tramp_100u.ibias_mirror_0/spec

## startup at typ, tramp=100u ibias_mirror=1

    signoff sim design/design.toml startup --corner typ --samples 0 --out build/record/powerup/startup.typ.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    startup typ ibias_mirror=1.0 tramp=100u: final_out_v=1.1711, final_ref_v=1.172, final_vbp_v=0.82589, final_vbn_v=0.27297, final_vbn_dac_v=0.57524, settle_us=9.92, vfwd_v=0.070854
    row startup, met on the schematic: 9.92 us (at most 10) at typ ibias_mirror=1.0 tramp=100u
    row startup_forward_bias, met on the schematic: 0.0708541 V (at most 0.35) at typ ibias_mirror=1.0 tramp=100u
    row startup_forward_bias_mirror, met on the schematic: 0.0708541 V (at most 0.35) at typ ibias_mirror=1.0 tramp=100u
    row startup_mirror, met on the schematic: 9.92 us (at most 10) at typ ibias_mirror=1.0 tramp=100u

## startup at slow, tramp=1u ibias_mirror=0

    signoff sim design/design.toml startup --corner slow --samples 0 --out build/record/powerup/startup.slow.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    startup slow ibias_mirror=0.0 tramp=1u: final_out_v=0.96184, final_ref_v=0.96388, final_vbp_v=0.53878, final_vbn_v=0.34768, final_vbn_dac_v=0.59405, settle_us=4.3873, vfwd_v=0.18024
    row startup, met on the schematic: 4.38726 us (at most 10) at slow ibias_mirror=0.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.180241 V (at most 0.35) at slow ibias_mirror=0.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.180241 V (at most 0.35) at slow ibias_mirror=0.0 tramp=1u
    row startup_mirror, met on the schematic: 4.38726 us (at most 10) at slow ibias_mirror=0.0 tramp=1u

## startup at slow, tramp=1u ibias_mirror=1

    signoff sim design/design.toml startup --corner slow --samples 0 --out build/record/powerup/startup.slow.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    startup slow ibias_mirror=1.0 tramp=1u: final_out_v=0.96164, final_ref_v=0.96369, final_vbp_v=0.53883, final_vbn_v=0.34787, final_vbn_dac_v=0.59472, settle_us=4.4185, vfwd_v=0.2507
    row startup, met on the schematic: 4.41847 us (at most 10) at slow ibias_mirror=1.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.250697 V (at most 0.35) at slow ibias_mirror=1.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.250697 V (at most 0.35) at slow ibias_mirror=1.0 tramp=1u
    row startup_mirror, met on the schematic: 4.41847 us (at most 10) at slow ibias_mirror=1.0 tramp=1u

## startup at slow, tramp=100u ibias_mirror=0

    signoff sim design/design.toml startup --corner slow --samples 0 --out build/record/powerup/startup.slow.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    startup slow ibias_mirror=0.0 tramp=100u: final_out_v=0.96184, final_ref_v=0.96388, final_vbp_v=0.53878, final_vbn_v=0.34768, final_vbn_dac_v=0.59405, settle_us=10.038, vfwd_v=0.47584
    row startup, missed on the schematic: 10.0377 us (at most 10) at slow ibias_mirror=0.0 tramp=100u
    row startup_forward_bias, missed on the schematic: 0.475844 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
    row startup_forward_bias_mirror, missed on the schematic: 0.475844 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
    row startup_mirror, missed on the schematic: 10.0377 us (at most 10) at slow ibias_mirror=0.0 tramp=100u
    FAILED (exit 1): : 0.475844 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
row startup_mirror, missed on the schematic: 10.0377 us (at most 10) at slow ibias_mirror=0.0 tramp=100u
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/powerup/startup.slow.tramp_100u.ibias_mirror_0/spec

## startup at slow, tramp=100u ibias_mirror=1

    signoff sim design/design.toml startup --corner slow --samples 0 --out build/record/powerup/startup.slow.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    startup slow ibias_mirror=1.0 tramp=100u: final_out_v=0.96164, final_ref_v=0.96369, final_vbp_v=0.53883, final_vbn_v=0.34787, final_vbn_dac_v=0.59472, settle_us=9.9, vfwd_v=0.049821
    row startup, met on the schematic: 9.9 us (at most 10) at slow ibias_mirror=1.0 tramp=100u
    row startup_forward_bias, met on the schematic: 0.0498215 V (at most 0.35) at slow ibias_mirror=1.0 tramp=100u
    row startup_forward_bias_mirror, met on the schematic: 0.0498215 V (at most 0.35) at slow ibias_mirror=1.0 tramp=100u
    row startup_mirror, met on the schematic: 9.9 us (at most 10) at slow ibias_mirror=1.0 tramp=100u

## startup at fast, tramp=1u ibias_mirror=0

    signoff sim design/design.toml startup --corner fast --samples 0 --out build/record/powerup/startup.fast.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    startup fast ibias_mirror=0.0 tramp=1u: final_out_v=1.2952, final_ref_v=1.2958, final_vbp_v=1.0387, final_vbn_v=0.20313, final_vbn_dac_v=0.5625, settle_us=3.5379, vfwd_v=0.071155
    row startup, met on the schematic: 3.53788 us (at most 10) at fast ibias_mirror=0.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.0711555 V (at most 0.35) at fast ibias_mirror=0.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.0711555 V (at most 0.35) at fast ibias_mirror=0.0 tramp=1u
    row startup_mirror, met on the schematic: 3.53788 us (at most 10) at fast ibias_mirror=0.0 tramp=1u

## startup at fast, tramp=1u ibias_mirror=1

    signoff sim design/design.toml startup --corner fast --samples 0 --out build/record/powerup/startup.fast.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    startup fast ibias_mirror=1.0 tramp=1u: final_out_v=1.2947, final_ref_v=1.2953, final_vbp_v=1.0387, final_vbn_v=0.20439, final_vbn_dac_v=0.56703, settle_us=3.376, vfwd_v=0.092892
    row startup, met on the schematic: 3.37602 us (at most 10) at fast ibias_mirror=1.0 tramp=1u
    row startup_forward_bias, met on the schematic: 0.0928924 V (at most 0.35) at fast ibias_mirror=1.0 tramp=1u
    row startup_forward_bias_mirror, met on the schematic: 0.0928924 V (at most 0.35) at fast ibias_mirror=1.0 tramp=1u
    row startup_mirror, met on the schematic: 3.37602 us (at most 10) at fast ibias_mirror=1.0 tramp=1u

## startup at fast, tramp=100u ibias_mirror=0

    signoff sim design/design.toml startup --corner fast --samples 0 --out build/record/powerup/startup.fast.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    startup fast ibias_mirror=0.0 tramp=100u: final_out_v=1.2952, final_ref_v=1.2958, final_vbp_v=1.0387, final_vbn_v=0.20313, final_vbn_dac_v=0.5625, settle_us=10.445, vfwd_v=0.22076
    row startup, missed on the schematic: 10.4448 us (at most 10) at fast ibias_mirror=0.0 tramp=100u
    row startup_forward_bias, met on the schematic: 0.220761 V (at most 0.35) at fast ibias_mirror=0.0 tramp=100u
    row startup_forward_bias_mirror, met on the schematic: 0.220761 V (at most 0.35) at fast ibias_mirror=0.0 tramp=100u
    row startup_mirror, missed on the schematic: 10.4448 us (at most 10) at fast ibias_mirror=0.0 tramp=100u
    FAILED (exit 1): : 0.220761 V (at most 0.35) at fast ibias_mirror=0.0 tramp=100u
row startup_mirror, missed on the schematic: 10.4448 us (at most 10) at fast ibias_mirror=0.0 tramp=100u
Not a sign-off. Schematic of bias, dac, comparator, clamp; runs in build/record/powerup/startup.fast.tramp_100u.ibias_mirror_0/spec

## startup at fast, tramp=100u ibias_mirror=1

    signoff sim design/design.toml startup --corner fast --samples 0 --out build/record/powerup/startup.fast.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    startup fast ibias_mirror=1.0 tramp=100u: final_out_v=1.2947, final_ref_v=1.2953, final_vbp_v=1.0387, final_vbn_v=0.20439, final_vbn_dac_v=0.56703, settle_us=9.94, vfwd_v=0.21868
    row startup, met on the schematic: 9.94 us (at most 10) at fast ibias_mirror=1.0 tramp=100u
    row startup_forward_bias, met on the schematic: 0.218677 V (at most 0.35) at fast ibias_mirror=1.0 tramp=100u
    row startup_forward_bias_mirror, met on the schematic: 0.218677 V (at most 0.35) at fast ibias_mirror=1.0 tramp=100u
    row startup_mirror, met on the schematic: 9.94 us (at most 10) at fast ibias_mirror=1.0 tramp=100u

## powerup at typ, tramp=1u ibias_mirror=0

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    powerup typ ibias_mirror=0.0 tramp=1u: code=27, cal_us=0.97021, err_mv=0.12193, vfwd_v=0.22085
    row powerup_forward_bias, met on the schematic: 0.220854 V (at most 0.35) at typ ibias_mirror=0.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.220854 V (at most 0.35) at typ ibias_mirror=0.0 tramp=1u

## powerup at typ, tramp=1u ibias_mirror=1

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    powerup typ ibias_mirror=1.0 tramp=1u: code=27, cal_us=0.97021, err_mv=0.36469, vfwd_v=0.22437
    row powerup_forward_bias, met on the schematic: 0.224369 V (at most 0.35) at typ ibias_mirror=1.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.224369 V (at most 0.35) at typ ibias_mirror=1.0 tramp=1u

## powerup at typ, tramp=100u ibias_mirror=0

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    powerup typ ibias_mirror=0.0 tramp=100u: code=27, cal_us=0.97021, err_mv=0.12302, vfwd_v=0.37015
    row powerup_forward_bias, missed on the schematic: 0.37015 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
    row powerup_forward_bias_mirror, missed on the schematic: 0.37015 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
    FAILED (exit 1): 5) at typ ibias_mirror=0.0 tramp=100u
row powerup_forward_bias_mirror, missed on the schematic: 0.37015 V (at most 0.35) at typ ibias_mirror=0.0 tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.typ.tramp_100u.ibias_mirror_0/spec

## powerup at typ, tramp=100u ibias_mirror=1

    signoff sim design/design.toml powerup --corner typ --samples 0 --out build/record/powerup/powerup.typ.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    powerup typ ibias_mirror=1.0 tramp=100u: code=27, cal_us=0.97021, err_mv=0.36426, vfwd_v=0.22207
    row powerup_forward_bias, met on the schematic: 0.222065 V (at most 0.35) at typ ibias_mirror=1.0 tramp=100u
    row powerup_forward_bias_mirror, met on the schematic: 0.222065 V (at most 0.35) at typ ibias_mirror=1.0 tramp=100u

## powerup at slow, tramp=1u ibias_mirror=0

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    powerup slow ibias_mirror=0.0 tramp=1u: code=28, cal_us=0.97024, err_mv=0.21222, vfwd_v=0.2273
    row powerup_forward_bias, met on the schematic: 0.227298 V (at most 0.35) at slow ibias_mirror=0.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.227298 V (at most 0.35) at slow ibias_mirror=0.0 tramp=1u

## powerup at slow, tramp=1u ibias_mirror=1

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    powerup slow ibias_mirror=1.0 tramp=1u: code=28, cal_us=0.97023, err_mv=0.37873, vfwd_v=0.25097
    row powerup_forward_bias, met on the schematic: 0.250968 V (at most 0.35) at slow ibias_mirror=1.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.250968 V (at most 0.35) at slow ibias_mirror=1.0 tramp=1u

## powerup at slow, tramp=100u ibias_mirror=0

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    powerup slow ibias_mirror=0.0 tramp=100u: code=28, cal_us=0.97024, err_mv=0.21126, vfwd_v=0.47585
    row powerup_forward_bias, missed on the schematic: 0.475846 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
    row powerup_forward_bias_mirror, missed on the schematic: 0.475846 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
    FAILED (exit 1): t slow ibias_mirror=0.0 tramp=100u
row powerup_forward_bias_mirror, missed on the schematic: 0.475846 V (at most 0.35) at slow ibias_mirror=0.0 tramp=100u
Not a sign-off. Schematic of sg13g2_buf_1, bias, dac, comparator, clamp; runs in build/record/powerup/powerup.slow.tramp_100u.ibias_mirror_0/spec

## powerup at slow, tramp=100u ibias_mirror=1

    signoff sim design/design.toml powerup --corner slow --samples 0 --out build/record/powerup/powerup.slow.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    powerup slow ibias_mirror=1.0 tramp=100u: code=28, cal_us=0.97024, err_mv=0.37863, vfwd_v=0.22855
    row powerup_forward_bias, met on the schematic: 0.228549 V (at most 0.35) at slow ibias_mirror=1.0 tramp=100u
    row powerup_forward_bias_mirror, met on the schematic: 0.228549 V (at most 0.35) at slow ibias_mirror=1.0 tramp=100u

## powerup at fast, tramp=1u ibias_mirror=0

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u.ibias_mirror_0 --at tramp=1u --at ibias_mirror=0
    powerup fast ibias_mirror=0.0 tramp=1u: code=26, cal_us=0.97021, err_mv=0.52705, vfwd_v=0.21737
    row powerup_forward_bias, met on the schematic: 0.217367 V (at most 0.35) at fast ibias_mirror=0.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.217367 V (at most 0.35) at fast ibias_mirror=0.0 tramp=1u

## powerup at fast, tramp=1u ibias_mirror=1

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_1u.ibias_mirror_1 --at tramp=1u --at ibias_mirror=1
    powerup fast ibias_mirror=1.0 tramp=1u: code=26, cal_us=0.97021, err_mv=1.1034, vfwd_v=0.22206
    row powerup_forward_bias, met on the schematic: 0.222064 V (at most 0.35) at fast ibias_mirror=1.0 tramp=1u
    row powerup_forward_bias_mirror, met on the schematic: 0.222064 V (at most 0.35) at fast ibias_mirror=1.0 tramp=1u

## powerup at fast, tramp=100u ibias_mirror=0

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u.ibias_mirror_0 --at tramp=100u --at ibias_mirror=0
    powerup fast ibias_mirror=0.0 tramp=100u: code=26, cal_us=0.97021, err_mv=0.52623, vfwd_v=0.22085
    row powerup_forward_bias, met on the schematic: 0.220847 V (at most 0.35) at fast ibias_mirror=0.0 tramp=100u
    row powerup_forward_bias_mirror, met on the schematic: 0.220847 V (at most 0.35) at fast ibias_mirror=0.0 tramp=100u

## powerup at fast, tramp=100u ibias_mirror=1

    signoff sim design/design.toml powerup --corner fast --samples 0 --out build/record/powerup/powerup.fast.tramp_100u.ibias_mirror_1 --at tramp=100u --at ibias_mirror=1
    powerup fast ibias_mirror=1.0 tramp=100u: code=26, cal_us=0.97021, err_mv=1.1028, vfwd_v=0.21979
    row powerup_forward_bias, met on the schematic: 0.21979 V (at most 0.35) at fast ibias_mirror=1.0 tramp=100u
    row powerup_forward_bias_mirror, met on the schematic: 0.21979 V (at most 0.35) at fast ibias_mirror=1.0 tramp=100u
