* poplar-sense top: wiring of the analog blocks, not a sign-off cell
* poplar_open brings out fb and fb_r for the loop benches; poplar joins them to out and ref

.subckt poplar_open vdd vss in out fb ref fb_r ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en
xbias vdd vss ibias rst_n ref vbp vbn vbnc vbnc_r vbp_ped vbn_dac bias
* one gate line and one load line for the TIA and its replica, so that their noise is common to
* out and ref
xcore vdd vss in out fb in_r ref fb_r vbp vbn vbnc vbp vbn vbnc_r core
xdac  vdd vss in b0 b1 b2 b3 b4 b5 en vbn_dac vbp_ped dac
* cmp = 1 when out is above ref: the DAC sinks too much, the bit under trial is cleared.
xcmp  vdd vss out ref clk en cmp comparator
xclamp vdd vss rst_n in out ref vbn clamp
* Estimated wire loads of the long runs: out and ref to the comparator, the bias lines.
cwo   out  vss 15f
cwr   ref  vss 15f
cwbp  vbp  vdd 30f
cwbn  vbn  vss 30f
.ends poplar_open

.subckt poplar vdd vss in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en
xtop vdd vss in out out ref ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar_open
.ends poplar
