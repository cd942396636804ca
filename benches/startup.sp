poplar-sense startup: settling from a supply ramp
* The whole analog top as transistors. The supply ramps 0 -> {vdd} in 1 us; ibias (10 uA into
* the pin, 10 MOhm beside it) follows the supply over the same ramp; rst_n is held low (the bias
* filters bypassed, the search held), as the datasheet asks until its earliest rst_n rise. The
* photodiode's 3 uA dark current flows into `in` beside 2 pF; the DAC sits at code 0 (the
* search's reset code); clk and en are low. `out` and `ref` carry 0.5 pF and the comparator.
* meas/startup.py reads the waveforms and prints settle_us: from the supply at 90 % until out,
* ref, vbp and vbn stay within 1 mV of their final values.
.include cells/poplar.spice
vdd   vdd 0 pwl(0 0 1u {vdd})
iib   vdd ibias pwl(0 0 1u 10u)
rib   ibias 0 10meg
rrst  rst_n 0 1k
rclk  clk 0 1k
ren   en 0 1k
rb0   b0 0 1k
rb1   b1 0 1k
rb2   b2 0 1k
rb3   b3 0 1k
rb4   b4 0 1k
rb5   b5 0 1k
ipd   vdd in pwl(0 0 1u 3u)
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
ccmp  cmp 0 5f
.save v(vdd) v(in) v(out) v(ref) v(xtop.xtop.vbp) v(xtop.xtop.vbn)

.control
set num_threads=1
tran 5n 40u 0 20n uic
write startup.raw v(vdd) v(in) v(out) v(ref) v(xtop.xtop.vbp) v(xtop.xtop.vbn)
.endc
.end
