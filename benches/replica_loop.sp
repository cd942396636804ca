poplar-sense replica_loop: loop gain of the replica TIA by double injection, input open
* as tia_loop, broken at fb_r with the TIA's own loop closed
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u
cpd   in vdd 2p
xtop  vdd 0 in out out ref fb_r ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar_open
cl    out 0 0.5p
clr   ref 0 0.5p
* the probe: ref -> vret -> a -> vinj -> b -> vfwd -> fb_r, iinj into b
vret  ref a 0
vinj  b a dc 0 ac 1
vfwd  b fb_r 0
iinj  0 b dc 0 ac 0
.include benches/search.ctl

.include benches/injection.ctl
.end
