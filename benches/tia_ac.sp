poplar-sense tia_ac: transimpedance at 100 kHz and -3 dB bandwidth
* The whole analog top (TIA, replica, DAC, comparator, bias) as transistors, in the fixture of
* benches/fixture.inc. The photodiode is a current source from vdd into `in` (3 uA dark current
* plus the AC signal) beside 2 pF to its cathode (vdd). The DAC sits at the code that cancels the
* dark current (benches/search.ctl), so `out` rests on `in` as in use. `out` and `ref` carry
* 0.5 pF each and the comparator.
* Figures: zt_dbohm (|out/i| at 100 kHz) and bw_mhz (-3 dB from it, by meas/tia_ac.py).
* the blocks around the core, for a configuration that lists core alone
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u ac 1
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
op
let vf = v(vdd) - v(in)
let vout_in = v(out) - v(in)
echo "vf_v = $&vf"
echo "out_minus_in_v = $&vout_in"
ac dec 40 1k 1g
let zt = mag(v(out))
meas ac zt100k find zt at=100k
let ztdb = 20*log10(zt100k)
echo "zt_dbohm = $&ztdb"
write tia_ac.raw v(out)
.endc
.end
