poplar-sense tia_loop: loop gain of the TIA by double injection, photodiode {cpd}
* The whole analog top, with the TIA's loop opened for the probe at its feedback port: poplar_open
* brings the output ends of Rf and Cf out as `fb`, which the product joins to `out`. At the
* break, a series voltage source (vinj, from the amplifier side `out` to the feedback side `fb`)
* and a shunt current source (iinj, into the feedback side) inject in two AC runs, one at a time
* (Middlebrook's double injection); zero-volt sources measure the currents on each side. At DC the
* loop is closed as in use. The photodiode is the 3 uA dark current beside {cpd}; the DAC cancels
* it (benches/search.ctl); out carries 0.5 pF and the comparator, ref 0.5 pF.
* meas/loop.py computes the return ratio and prints pm_deg (and the crossover frequency).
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
.include benches/search.ctl

.include benches/injection.ctl
.end
