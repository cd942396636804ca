poplar-sense startup: settling from a supply ramp
* rst_n stays low, as the datasheet asks until its earliest rst_n rise
.include cells/poplar.spice

.param tramp = 1u
.param ibias_mirror = 0
* 1: ibias from a pMOS mirror on vdd, 0: from a current rising with vdd (benches/ibias_ramp.inc)
.param ibias_src = {ibias_mirror}
* the run's end, in seconds, as a node voltage for the control section
vtend tend 0 {tramp + 39u}
vdd   vdd 0 pwl(0 0 {tramp} {vdd})
.include benches/ibias_ramp.inc
rrst  rst_n 0 1k
rclk  clk 0 1k
ren   en 0 1k
rb0   b0 0 1k
rb1   b1 0 1k
rb2   b2 0 1k
rb3   b3 0 1k
rb4   b4 0 1k
rb5   b5 0 1k
ipd   vdd in pwl(0 0 {tramp} 3u)
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
ccmp  cmp 0 5f
.save v(vdd) v(in) v(xtop.xtop.in_r) v(out) v(ref) v(xtop.xtop.vbp) v(xtop.xtop.vbn) v(xtop.xtop.vbn_dac) v(tend)

.control
set num_threads=1
op
let tend = v(tend)
tran 5n $&tend 0 20n uic
write startup.raw v(vdd) v(in) v(xtop.xtop.in_r) v(out) v(ref) v(xtop.xtop.vbp) v(xtop.xtop.vbn) v(xtop.xtop.vbn_dac)
.endc
.end
