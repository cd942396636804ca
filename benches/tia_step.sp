poplar-sense tia_step: 1 uA steps of photocurrent at rest and at full scale, photodiode {cpd}
* nothing is broken here, so the overshoot sees every path around the loop, the feedback
* capacitor and MB's drain-to-well junction included
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u pulse(3u 4u 50n 0.2n 0.2n 1 2)
cpd   in vdd {cpd}
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
tran 0.1n 1.05u
write step_rest.raw v(out)
* the same step from 32 uA, the code unchanged
alter ipd dc = 32u
alter @ipd[pulse] [ 32u 33u 50n 0.2n 0.2n 1 2 ]
tran 0.1n 1.05u
write step_fs.raw v(out)
.endc
.end
