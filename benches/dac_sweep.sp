dac_sweep: net current sunk from the input at every code
* as dac, at every code

vdd vdd 0 {vdd}

* The DAC
xdac vdd 0 in b0 b1 b2 b3 b4 b5 0 vbn_dac vbp_ped dac

* The TIA's input: held at the well level that the bias cell sets for the core (its
* internal node wl, vdd - Vf), by a buffer; -i(vin) is the current sunk from `in`.
ein  ins 0 xbias.wl 0 1
vin  in ins 0

* Bits: the code from the voltage of vcode, each bit 0 or vdd through 1 kOhm
vcode code 0 dc 0
bb0 s0 0 v = {vdd} * (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
rb0 s0 b0 1k
bb1 s1 0 v = {vdd} * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rb1 s1 b1 1k
bb2 s2 0 v = {vdd} * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rb2 s2 b2 1k
bb3 s3 0 v = {vdd} * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rb3 s3 b3 1k
bb4 s4 0 v = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rb4 s4 b4 1k
bb5 s5 0 v = {vdd} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rb5 s5 b5 1k

* The bias cell, rst_n high as after start-up
iib  vdd ibias dc 10u
rib  ibias 0 10meg
vrst rst_n 0 {vdd}
* no replica here: the reference output's capacitor sits on vdd
xbias vdd 0 ibias rst_n vdd vbp vbn vbnc vbnc_r vbp_ped vbn_dac bias

.control
set num_threads=1
set code = 0
repeat 64
  alter vcode dc = $code
  op
  let isink = -i(vin) * 1e6
  echo "$code $&isink" >> dac_sweep.txt
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
