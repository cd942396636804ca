poplar-sense tia_ac: transimpedance at 100 kHz and -3 dB bandwidth
* The whole analog top (TIA, replica, DAC, comparator, bias) as transistors. The photodiode is a
* current source from vdd into `in` (3 uA dark current plus the AC signal) beside 2 pF to its
* cathode (vdd). The DAC sits at the code that cancels the dark current, found first by a DC
* sweep of the code, so that `out` rests on `in` as in use. `out` and `ref` carry 0.5 pF each and
* the comparator (idle: clk and en low). Calibrated state: rst_n high, bias filters in use.
* Figures: zt_dbohm (|out/i| at 100 kHz), bw_mhz (-3 dB from it, by meas/tia_ac.py), and the
* operating point of MA/MB (Id, gm, gmb) for the transimpedance estimate.
.include cells/poplar.spice

vdd   vdd 0 {vdd}
* ibias: 10 uA into the pin, a current source with 10 MOhm beside it
iib   vdd ibias dc 10u
rib   ibias 0 10meg
* photodiode
ipd   vdd in dc 3u ac 1
cpd   in vdd 2p
* rst_n high; clk and en low (the comparator idles); all through 1 kOhm
vrst  rsts 0 {vdd}
rrst  rsts rst_n 1k
vclk  clks 0 0
rclk  clks clk 1k
ven   ens 0 0
ren   ens en 1k
* DAC bits through 1 kOhm from a code voltage (0..63) that the control section sweeps
vcode code 0 dc 0
bb0 b0s 0 v = {vdd} * (floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bb1 b1s 0 v = {vdd} * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb2 b2s 0 v = {vdd} * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb3 b3s 0 v = {vdd} * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb4 b4s 0 v = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb5 b5s 0 v = {vdd} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k

xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
ccmp  cmp 0 5f

.control
* the cancelling code: the last code whose output stays below the replica's
dc vcode 0 63 1
let d = v(out) - v(ref)
meas dc xcode find v(code) when d=0 cross=1
let cc = floor(xcode)
echo "dark_code = $&cc"
alter vcode dc = $&cc
op
let vf = v(vdd) - v(in)
echo "vf_v = $&vf"
print v(in) v(out) v(ref) v(xtop.xtop.vbp) v(xtop.xtop.vbn)
let ida = @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[ids]
let gma = @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[gm]
let gmba = @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[gmb]
let gmbb = @n.xtop.xtop.xcore.xmb.nsg13_lv_pmos[gmb]
let gmb = @n.xtop.xtop.xcore.xmb.nsg13_lv_pmos[gm]
echo "op_ma_id_ua = $&ida"
print ida gma gmb gmba gmbb
ac dec 40 1k 1g
let zt = mag(v(out))
meas ac zt100k find zt at=100k
let ztdb = 20*log10(zt100k)
echo "zt_dbohm = $&ztdb"
write tia_ac.raw v(out)
.endc
.end
