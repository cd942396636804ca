dac: net current sunk from the input at codes 0, 1, 32 and 63
* `in` is held at the bias cell's well level, vdd - Vf, where the core holds it

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0

vdd vdd 0 {vdd}

* The DAC
xdac vdd 0 in b0 b1 b2 b3 b4 b5 0 vbn_dac vbp_ped dac

* The TIA's input: held at the well level that the bias cell sets for the core (its
* internal node wl, vdd - Vf), by a buffer; -i(vin) is the current sunk from `in`.
ein  ins 0 xbias.wl 0 1
vin  in ins 0

* Bits: code = sum of c<k> 2^k, each 0 or vdd through 1 kOhm; en low, as after done
vb0 s0 0 {c0*vdd}
rb0 s0 b0 1k
vb1 s1 0 {c1*vdd}
rb1 s1 b1 1k
vb2 s2 0 {c2*vdd}
rb2 s2 b2 1k
vb3 s3 0 {c3*vdd}
rb3 s3 b3 1k
vb4 s4 0 {c4*vdd}
rb4 s4 b4 1k
vb5 s5 0 {c5*vdd}
rb5 s5 b5 1k

* The bias cell: ibias is 10 uA into the pin from a current source with 10 MOhm beside it;
* rst_n high (filters in use), as after start-up.
iib  vdd ibias dc 10u
rib  ibias 0 10meg
vrst rst_n 0 {vdd}
* no replica here: the reference output's capacitor sits on vdd
xbias vdd 0 ibias rst_n vdd vbp vbn vbnc vbnc_r vbp_ped vbn_dac bias

.control
set num_threads=1
* one operating point a code (plots op1..op4); alterparam and reset set the next code
op
let isink_code0_ua = -i(vin)*1e6
alterparam c0=1
reset
op
let isink_code1_ua = -i(vin)*1e6
alterparam c0=0
alterparam c5=1
reset
op
let isink_code32_ua = -i(vin)*1e6
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
op
let isink_code63_ua = -i(vin)*1e6
* code 63 again with rst_n low: what rst_n's rise moves the sinks by, in LSB
alter vrst dc = 0
op
let isink_code63_low_ua = -i(vin)*1e6
let isink_lsb_na = (op2.isink_code1_ua - op1.isink_code0_ua)*1e3
let isink_code0_ua = op1.isink_code0_ua
let isink_code32_ua = op3.isink_code32_ua
let isink_code63_ua = op4.isink_code63_ua
let rst_shift_lsb = abs(isink_code63_ua - isink_code63_low_ua) * 1e3 / isink_lsb_na
print isink_code0_ua
print isink_code63_ua
print isink_lsb_na
print isink_code32_ua
print rst_shift_lsb
.endc

.end
