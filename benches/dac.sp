dac: net current sunk from the input at codes 0, 1, 32 and 63
* The DAC and its pedestal with `in` held at the TIA's input level, vdd - Vf (Vf = 0.2 V),
* by a voltage source whose current is the measurement. The bits come through 1 kOhm from
* DC sources at 0 or vdd, as the kit buffers of the logic would drive them.

.param vf=0.2
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0

vdd vdd 0 {vdd}

* --- The DAC
xdac vdd 0 in b0 b1 b2 b3 b4 b5 vbn_dac vbp_ped dac

* --- The TIA's input: held at vdd - Vf; -i(vin) is the current sunk from it
vin in 0 {vdd-vf}

* --- Bits: code = sum of c<k> 2^k, each 0 or vdd through 1 kOhm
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

* --- Stand-in for the bias cell (until it exists): the two references of the DAC's
* contract, built from kit transistors and fed by bench current sources.
* vbn_dac: 8 diode-connected DAC units carrying 8 x 150 nA.
ibn vdd vbn_dac 1.2u
xr0 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr1 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr2 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr3 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr4 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr5 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr6 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
xr7 vbn_dac vbn_dac 0 0 sg13_lv_nmos w=0.3u l=40u
* vbp_ped: one pedestal unit carrying 0.65 uA, its drain x held at vdd - Vf by the cascode xpc.
* xpc's gate vcas comes from xpd (4 copies of xpc at 4 x 0.65 uA, same density) whose source y
* sits Vf below vdd across an rppd carrying the same 2.6 uA, as the bias cell's replica well.
ipr vbp_ped 0 0.65u
xpr x vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xpc vbp_ped vcas x vdd sg13_lv_pmos w=10u l=1u
* 298 um of 1 um rppd: about 77 kOhm, 0.2 V at 2.6 uA typical (+-10 % at the res corners)
xrvf vdd y 0 rppd w=1u l=298u
xpd0 vcas vcas y vdd sg13_lv_pmos w=10u l=1u
xpd1 vcas vcas y vdd sg13_lv_pmos w=10u l=1u
xpd2 vcas vcas y vdd sg13_lv_pmos w=10u l=1u
xpd3 vcas vcas y vdd sg13_lv_pmos w=10u l=1u
icas vcas 0 2.6u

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
let isink_lsb_na = (op2.isink_code1_ua - op1.isink_code0_ua)*1e3
let isink_code0_ua = op1.isink_code0_ua
let isink_code32_ua = op3.isink_code32_ua
print isink_code0_ua
print isink_code63_ua
print isink_lsb_na
print isink_code32_ua
.endc

.end
