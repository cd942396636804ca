poplar-sense search_model: the search in d_cosim against the behavioural model, over dark currents
* calibrations of 2.5 us each, rst_n low for the first 0.5 us of each while the dark current
* steps; by default nine, from below the dac's range to above it

* the model that `make model` builds; signoff fills in $ROOT here
.control
pre_osdi $ROOT/build/model/poplar.osdi
.endc

* the model bench's fit at typ
.param zt = 13.03k f0 = 18.12meg q = 0.685 vf = 0.1889 rin = 1814 vrep = 0.1874
.param ipedestal = 2.565u ilsb = 196.4n vos = -0.94m cmp_offset = 0
.param start = -4u step = 2u cases = 9

vdd   vdd 0 {vdd}
cpd   in vdd 2p
* the dark current as a node, stepping once a calibration, so that the post reads what the
* photodiode carried
bpd   vdd in i = v(dark)
bdark dark 0 v = {start} + {step} * floor(time / 2.5u)

* the front end's dac and offset and the run's end as nodes, for the post and the control section
vlsb  plsb 0 {ilsb}
vped  pped 0 {ipedestal}
voff  poff 0 {(vos - cmp_offset) / zt}
vtend tend 0 {cases * 2.5u}

vdrv  vdrv 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst  rsts 0 pulse(0 {vdd} 0.5u 1n 1n 2u 2.5u)
xbclk clk   clks vdrv 0 sg13g2_buf_1
xbrst rst_n rsts vdrv 0 sg13g2_buf_1
cwclk clk   0 10f
cwrst rst_n 0 5f

nfront vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp front
.model front poplar_model zt={zt} f0={f0} q={q} vf={vf} rin={rin} vrep={vrep}
+ ipedestal={ipedestal} ilsb={ilsb} vos={vos} cmp_offset={cmp_offset}
cl    out 0 0.5p
clr   ref 0 0.5p

.model sar_logic d_cosim(simulation="$ROOT/build/sar/sar_cosim.so" delay=100p)
.include benches/logic.inc

.save v(tend) v(vdd) v(out) v(ref) v(done) v(rst_n) v(dark) v(plsb) v(pped) v(poff) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)

.control
set num_threads=1
op
let tend = v(tend)
tran 0.2n $&tend 0 5n
write search_model.raw v(vdd) v(out) v(ref) v(done) v(rst_n) v(dark) v(plsb) v(pped) v(poff) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
