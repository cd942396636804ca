poplar-sense range: the out-of-range flag after a calibration, dark current or light of idark
.include cells/poplar.spice

.param idark = 3u
vdd   vdd 0 {vdd}
iib   vdd ibias dc 10u
rib   ibias 0 10meg
* photodiode: steady current beside 2 pF (negative: out of `in`, as a leak to vdd would draw)
ipd   vdd in dc {idark}
cpd   in vdd 2p
* clock as in the chain; rst_n rises at 1 us
vdrv  vdrv 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst  rsts 0 pwl(0 0 1u 0 1.001u {vdd})
xbclk clk   clks vdrv 0 sg13g2_buf_1
xbrst rst_n rsts vdrv 0 sg13g2_buf_1
cwclk clk   0 10f
cwrst rst_n 0 5f

xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p

.model sar_logic d_cosim(simulation="$ROOT/build/sar/sar_cosim.so" delay=100p)
.include benches/logic.inc

.save v(vdd) v(out) v(ref) v(done) v(range) v(rst_n) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)

.control
set num_threads=1
tran 0.2n 2.6u
write range.raw v(vdd) v(out) v(ref) v(done) v(range) v(rst_n) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
