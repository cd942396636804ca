poplar-sense tia_fwd: forward bias of the body-driven junctions, full scale on the dark current
* The whole analog top as transistors, in the fixture of benches/fixture.inc, with the DAC at the
* code that cancels the 3 uA dark current (benches/search.ctl). The photodiode is the current
* source ipd from vdd into `in` beside 2 pF: DC at 3 uA and at 33 uA (full scale on the dark
* current), then a 3 -> 33 -> 3 uA pulse with 5 ns edges. `out` and `ref` carry 0.5 pF each and
* the comparator. meas/fwd.py takes the p+/n-well junctions of the body-driven pMOS (those on
* vdd and on the outputs in the TIA and the replica, and all four in the bias stack) and prints the
* largest forward bias of any, in all three runs, as vfwd_v. The deck prints the transimpedance
* over the whole range (zt_fs_kohm) and over its last 2 uA (zt_top_kohm), which falls as soon as
* the nMOS load leaves saturation at full scale.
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
