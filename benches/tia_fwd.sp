poplar-sense tia_fwd: forward bias of the body-driven junctions, full scale on the dark current
* the transimpedance over the last 2 uA falls as soon as the load leaves saturation
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u pulse(3u 33u 100n 5n 5n 600n 2u)
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
op
write fwd_dc0.raw all
let vout = v(out)
set vout_dark = $&vout
alter ipd dc = 31u
op
let vout = v(out)
set vout_31 = $&vout
alter ipd dc = 33u
op
write fwd_dc30.raw all
let zt_fs = ($vout_dark - v(out)) / 30e-3
let zt_top = ($vout_31 - v(out)) / 2e-3
let vout_fs = v(out)
echo "out_fs_v = $&vout_fs"
echo "zt_fs_kohm = $&zt_fs"
echo "zt_top_kohm = $&zt_top"
alter ipd dc = 3u
tran 0.2n 1.2u
write fwd_tran.raw all
.endc
.end
