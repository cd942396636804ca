poplar-sense tia_ac: transimpedance at 100 kHz and -3 dB bandwidth
* the blocks around the core, for a configuration that lists core alone
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice
.include cells/clamp.spice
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
* again at full scale: 30 uA of light on the dark current, the DAC still at the dark code
alter ipd dc = 33u
op
ac dec 40 1k 1g
write tia_ac_fs.raw v(out)
.endc
.end
