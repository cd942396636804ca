* poplar-sense benches: Middlebrook's double injection at a loop's break, in two AC runs one at
* a time. Hand-written; .included by tia_loop.sp and replica_loop.sp after benches/search.ctl.
* The deck names the probe: amplifier side -> vret -> a -> vinj -> b -> vfwd -> feedback side,
* iinj into b (vinj at ac 1 and iinj at ac 0 to start). Writes loop_v.raw (voltage injection:
* vf1 on the feedback side, vr1 returned on the amplifier side) and loop_i.raw (current
* injection: if2 into the feedback side, ir2 into the amplifier side) for meas/loop.py.
.control
* run 1: voltage injection
ac dec 40 10k 2g
let vf1 = v(b)
let vr1 = v(a)
write loop_v.raw vf1 vr1
* run 2: current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 2g
let if2 = i(vfwd)
let ir2 = -i(vret)
write loop_i.raw if2 ir2
.endc
