poplar-sense tia_overload: a 100 uA pulse of 1 us, 3.3 times full scale
* on the 3 uA dark current from 2 us to 3 us, 5 ns edges
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u pwl(0 3u 2u 3u 2.005u 103u 3u 103u 3.005u 3u)
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
tran 1n 6u
write overload.raw v(vdd) v(in) v(out) v(ref)
.endc
.end
