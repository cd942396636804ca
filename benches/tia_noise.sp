poplar-sense tia_noise: input-referred noise current at 1 MHz
* ngspice's default sparse solver, since KLU breaks .noise
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u ac 1
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
noise v(out) ipd dec 10 100k 10meg 1
* the spectral plot is the one before the integrated plot that .noise leaves current
setplot previous
write noise.raw all
.endc
.end
