poplar-sense settling: the calibration followed for 60 us after done, outside CI
* the run starts from its operating point with rst_n low; the clock and reset buffers have a
* supply of their own
.include cells/poplar.spice

vdd   vdd 0 {vdd}
* ibias: 10 uA into the pin, a current source with 10 MOhm beside it
iib   vdd ibias dc 10u
rib   ibias 0 10meg
* photodiode: 3 uA dark current beside 2 pF
ipd   vdd in dc 3u
cpd   in vdd 2p
* clock, 10 MHz, 1 ns edges, the first rising edge at 20 ns; rst_n low, rising at 1 us with a
* 1 ns edge. Both reach their pins through kit buffers, as from the microcontroller's cells, on a
* supply of their own (vdrv).
vdrv  vdrv 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst  rstw 0 pwl(0 0 1u 0 1.001u {vdd})
* high in the operating points after the search (benches/logic.inc's hold)
brst  rsts 0 v = max(v(rstw), v(hold) * {vdd})
xbclk clk   clks vdrv 0 sg13g2_buf_1
xbrst rst_n rsts vdrv 0 sg13g2_buf_1
cwclk clk   0 10f
cwrst rst_n 0 5f

xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p

* the library that `make sar-lib` builds; signoff fills in $ROOT here, not in included files
.model sar_logic d_cosim(simulation="$ROOT/build/sar/sar_cosim.so" delay=100p)
.include benches/logic.inc

.save v(vdd) v(out) v(ref) v(in) v(done) v(rst_n) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(xtop.xtop.vbn) v(xtop.xtop.vbn_dac) v(xtop.xtop.vbp_ped) v(xtop.xtop.vbp)

.control
set num_threads=1
* steps of up to 2 ns: the clock's edges still bound them through the search
tran 2n 62u
write settling.raw all
set tcode = 60u
set settled = settling_settled.raw
.endc
.include benches/settle.ctl
.end
