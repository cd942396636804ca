poplar-sense supply: rejection of vdd by out - ref, photodiode {cpd}, cathode on vdd and held still
.include cells/poplar.spice
.include benches/fixture.inc
* The cathode sits on vdd through vk. In the second run vk carries the supply's AC in antiphase,
* so the cathode holds still while the operating point stays the same.
vk    k vdd dc 0 ac 0
ipd   k in dc 3u
cpd   in k {cpd}
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
alter vdd ac = 1
ac dec 40 1k 30meg
write supply_vdd.raw v(out) v(ref)

alter vk ac = -1
ac dec 40 1k 30meg
write supply_quiet.raw v(out) v(ref)
.endc
.end
