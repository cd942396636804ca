poplar-sense replica_loop: loop gain of the replica TIA by double injection, input open
* As benches/tia_loop.sp, with the break at the replica's feedback port `fb_r` (the product joins
* it to `ref`) and the TIA's own loop closed (fb on out). The photodiode is the 3 uA dark current
* beside 2 pF; the DAC cancels it (benches/search.ctl); out and ref carry 0.5 pF, out also the
* comparator. meas/loop.py prints pm_deg (and the crossover frequency).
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
