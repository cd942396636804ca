* the TIA's loop broken at fb, which the product joins to out; the loop stays closed at DC
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u
cpd   in vdd {cpd}
xtop  vdd 0 in out fb ref ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar_open
cl    out 0 0.5p
clr   ref 0 0.5p
* the probe: out -> vret -> a -> vinj -> b -> vfwd -> fb, iinj into b
vret  out a 0
vinj  b a dc 0 ac 1
vfwd  b fb 0
iinj  0 b dc 0 ac 0
