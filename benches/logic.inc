* the search in d_cosim behind bridges, driving the pins through kit buffers
* vector order of rtl/sar_cosim.sv: in {clk, rst_n, cmp}, out {code[5:0], done, en, range}
abrin [clk rst_n cmp] [clk_d rst_n_d cmp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
asar  [clk_d rst_n_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d done_d en_d range_d] sar_logic
abrout [c5_d c4_d c3_d c2_d c1_d c0_d done_d en_d range_d] [c5l c4l c3l c2l c1l c0l donei enl rangei] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* the bench's hold, 0 through the transient
* An operating point after the search sets hold to 1 and f0 to f5 to the code it found: the pins
* then carry that code with en low, whatever state the logic model is in.
vhold hold 0 dc 0
vf0   f0   0 dc 0
vf1   f1   0 dc 0
vf2   f2   0 dc 0
vf3   f3   0 dc 0
vf4   f4   0 dc 0
vf5   f5   0 dc 0
bh0   c0   0 v = v(c0l) * (1 - v(hold)) + v(hold) * v(f0) * v(vdd)
bh1   c1   0 v = v(c1l) * (1 - v(hold)) + v(hold) * v(f1) * v(vdd)
bh2   c2   0 v = v(c2l) * (1 - v(hold)) + v(hold) * v(f2) * v(vdd)
bh3   c3   0 v = v(c3l) * (1 - v(hold)) + v(hold) * v(f3) * v(vdd)
bh4   c4   0 v = v(c4l) * (1 - v(hold)) + v(hold) * v(f4) * v(vdd)
bh5   c5   0 v = v(c5l) * (1 - v(hold)) + v(hold) * v(f5) * v(vdd)
bhe   eni  0 v = v(enl) * (1 - v(hold))
* kit buffers to the pins, as the logic's standard cells drive them; 5 fF of wire on each pin
xbf0  b0   c0    vdd 0 sg13g2_buf_1
xbf1  b1   c1    vdd 0 sg13g2_buf_1
xbf2  b2   c2    vdd 0 sg13g2_buf_1
xbf3  b3   c3    vdd 0 sg13g2_buf_1
xbf4  b4   c4    vdd 0 sg13g2_buf_1
xbf5  b5   c5    vdd 0 sg13g2_buf_1
xbfd  done donei vdd 0 sg13g2_buf_1
xbfe  en   eni   vdd 0 sg13g2_buf_1
xbfr  range rangei vdd 0 sg13g2_buf_1
cw0   b0   0 5f
cw1   b1   0 5f
cw2   b2   0 5f
cw3   b3   0 5f
cw4   b4   0 5f
cw5   b5   0 5f
cwd   done 0 5f
cwe   en   0 5f
cwrg  range 0 5f
cwc   cmp  0 5f
