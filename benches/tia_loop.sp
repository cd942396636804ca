poplar-sense tia_loop: loop gain of the TIA by double injection, photodiode {cpd}
.include benches/loop_tia.inc
.include benches/search.ctl

.include benches/injection.ctl
.end
