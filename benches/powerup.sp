poplar-sense powerup: calibration after a supply ramp, rst_n at its earliest allowed rise
.include cells/poplar.spice

.param tramp = 1u
.param ibias_mirror = 0
* 1: ibias from a pMOS mirror on vdd, 0: from a current rising with vdd (benches/ibias_ramp.inc)
.param ibias_src = {ibias_mirror}
.param trst = {0.9*tramp + 10u}
* the run's end, in seconds, as a node voltage for the control section
vtend tend 0 {trst + 2.6u}
vdd   vdd 0 pwl(0 0 {tramp} {vdd})
.include benches/ibias_ramp.inc
ipd   vdd in pwl(0 0 {tramp} 3u)
cpd   in vdd 2p

* the clock starts 0.5 us before rst_n rises, so that the ramp needs no clock-rate time steps
vdrv  vdrv 0 pwl(0 0 {tramp} {vdd})
vclk  clks 0 pulse(0 {vdd} {trst - 0.48u} 1n 1n 49n 100n)
vrst  rsts 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
xbclk clk   clks vdrv 0 sg13g2_buf_1
xbrst rst_n rsts vdrv 0 sg13g2_buf_1
cwclk clk   0 10f
cwrst rst_n 0 5f

xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p

.model sar_logic d_cosim(simulation="$ROOT/build/sar/sar_cosim.so" delay=100p)
.include benches/logic.inc

.save v(vdd) v(out) v(ref) v(in) v(xtop.xtop.in_r) v(done) v(rst_n) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(tend)

.control
set num_threads=1
op
let tend = v(tend)
tran 0.2n $&tend 0 5n
write powerup.raw v(vdd) v(out) v(ref) v(in) v(xtop.xtop.in_r) v(done) v(rst_n) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
