poplar-sense filter_drop: DC across the filter resistors of the lines that set a current
* vbn (the loads' line) is the only line behind a filter resistor: ibias - vbn with rst_n high
* and low, and how far each line that the search depends on moves between the two
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
op
let vbn_drop_high_mv = 1e3 * (v(ibias) - v(xtop.xtop.vbn))
echo "vbn_drop_high_mv = $&vbn_drop_high_mv"
let level = v(xtop.xtop.vbn_dac)
set hi_vbn_dac = $&level
let level = v(xtop.xtop.vbp_ped)
set hi_vbp_ped = $&level
let level = v(xtop.xtop.vbp)
set hi_vbp = $&level
let level = v(xtop.xtop.vbnc)
set hi_vbnc = $&level
let level = v(xtop.xtop.vbn)
set hi_vbn = $&level
alter vrst dc = 0
op
let vbn_drop_low_mv = 1e3 * (v(ibias) - v(xtop.xtop.vbn))
let vbn_dac_shift_mv = 1e3 * ($hi_vbn_dac - v(xtop.xtop.vbn_dac))
let vbp_ped_shift_mv = 1e3 * ($hi_vbp_ped - v(xtop.xtop.vbp_ped))
let vbp_shift_mv = 1e3 * ($hi_vbp - v(xtop.xtop.vbp))
let vbnc_shift_mv = 1e3 * ($hi_vbnc - v(xtop.xtop.vbnc))
let vbn_shift_mv = 1e3 * ($hi_vbn - v(xtop.xtop.vbn))
echo "vbn_drop_low_mv = $&vbn_drop_low_mv"
echo "vbn_dac_shift_mv = $&vbn_dac_shift_mv"
echo "vbp_ped_shift_mv = $&vbp_ped_shift_mv"
echo "vbp_shift_mv = $&vbp_shift_mv"
echo "vbnc_shift_mv = $&vbnc_shift_mv"
echo "vbn_shift_mv = $&vbn_shift_mv"
.endc
.end
