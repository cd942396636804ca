poplar-sense tia_noise: input-referred noise current of out - ref, 1 kHz to 30 MHz
* out is read against ref, so the replica's noise counts too. ngspice's default sparse solver,
* since KLU breaks .noise
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u ac 1
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
noise v(out,ref) ipd dec 20 1k 30meg 1
* the spectral plot is the one before the integrated plot that .noise leaves current
setplot previous
write noise.raw all
* out alone, as a user who reads it against a fixed level would see it
noise v(out) ipd dec 20 1k 30meg
setplot previous
write noise_out.raw inoise_spectrum
.endc
.end
