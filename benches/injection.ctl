* middlebrook's double injection at the break the deck names: out -> vret -> a -> vinj -> b ->
* vfwd -> fb, iinj into b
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
