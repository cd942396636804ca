poplar-sense tia_pulse: what a 40 us full-scale pulse leaves behind
* 30 uA on the 3 uA dark current from 2 us to 42 us, 5 ns edges
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u pwl(0 3u 2u 3u 2.005u 33u 42u 33u 42.005u 3u)
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
tran 5n 50u
write pulse.raw v(out) v(ref)
.endc
.end
