poplar-sense tia_noise: input-referred noise current at 1 MHz
* The whole analog top as transistors, in the fixture of benches/fixture.inc, with the DAC at the
* code that cancels the 3 uA dark current (benches/search.ctl) and the bias lines and their
* filters in place. The photodiode is the current source ipd from vdd into `in` (the noise
* input) beside 2 pF; `out` and `ref` carry 0.5 pF each and the comparator. .noise refers the
* output noise at `out` to ipd; meas/noise.py prints in_pa at 1 MHz and the largest contributors,
* each referred to the input. The sparse solver is ngspice's default (KLU breaks .noise).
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
