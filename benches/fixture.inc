* fixture of the decks that hold the circuit calibrated: rst_n high, clk and en low, the code
* from the voltage of vcode through the bits' 1 kOhm
* A bit's high level is the node vdd, not the parameter, so that the bits move with the supply
* as the logic's outputs do.
vdd   vdd 0 {vdd}
iib   vdd ibias dc 10u
rib   ibias 0 10meg
vrst  rsts 0 {vdd}
rrst  rsts rst_n 1k
vclk  clks 0 0
rclk  clks clk 1k
ven   ens 0 0
ren   ens en 1k
vcode code 0 dc 0
bb0 b0s 0 v = v(vdd) * (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bb1 b1s 0 v = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb2 b2s 0 v = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb3 b3s 0 v = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb4 b4s 0 v = v(vdd) * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb5 b5s 0 v = v(vdd) * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k
* the comparator's output pin carries only its wire
ccmp  cmp 0 5f
