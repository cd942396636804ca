poplar-sense tia_loop_fs: loop gain of the TIA at full scale, photodiode {cpd}
* the code cancels the 3 uA dark current, then 30 uA of photocurrent is added
.include benches/loop_tia.inc
.include benches/search.ctl

.control
alter ipd dc = 33u
.endc

.include benches/injection.ctl
.end
