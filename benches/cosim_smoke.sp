poplar-sense: calibration logic in d_cosim, smoke test
* a smoke test of the logic in d_cosim against a behavioural comparator, not a bench of the IP:
* dark 37.4 LSB expects code 37 with range low, then after a second reset dark 70 LSB expects 63
* with range high

* Run by hand, outside signoff: the supply is set here.
.param vdd=1.2

Vdd vdd 0 {vdd}

* clock and reset: real sources through 1 kOhm, 1 ns edges
* 10 MHz; the first rising edge at 20 ns, so that no clock edge meets an edge of rst_n.
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Cclk clk 0 5f
* rst_n rises at 1 us; a second reset from 3.0 to 3.5 us.
Vrst rst_src 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* the logic
* Input vector {clk, rst_n, cmp}, output vector {code[5:0], done, en, range}, leftmost bit first.
Abr_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

Asar [clk_d rst_n_d cmp_d] [b5_d b4_d b3_d b2_d b1_d b0_d done_d en_d range_d] sar_logic
.model sar_logic d_cosim(simulation="build/sar/sar_cosim.so" delay=100p)

Abr_out [b5_d b4_d b3_d b2_d b1_d b0_d done_d en_d range_d] [b5 b4 b3 b2 b1 b0 done en range] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* behavioural front end
* The code in LSB, from the DAC's bit lines.
Bcode code 0 V = (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / {vdd}
* Dark current in LSB: 37.4 for the first calibration, 70 (beyond the range) for the second.
Vdark dark 0 PWL(0 37.4 3u 37.4 3.01u 70)
* cmp = 1 when the code exceeds the dark current (the DAC sinks too much), decided at the
* rising edge of the gated clock (clk AND en), 5 ns later, and held as the SR latch does.
Bdiff diff 0 V = v(code) - v(dark)
Abr_above [%v(diff)] [above_d] bridge_above
.model bridge_above adc_bridge(in_low=0 in_high=0 rise_delay=100p fall_delay=100p)
Agate [clk_d en_d] gclk_d gate
.model gate d_and(rise_delay=100p fall_delay=100p)
Alatch above_d gclk_d NULL NULL cmp_q_d NULL latch
.model latch d_dff(clk_delay=5n set_delay=1n reset_delay=1n ic=0 rise_delay=100p fall_delay=100p)
Abr_cmp [cmp_q_d] [cmp_src] bridge_out
Rcmp cmp_src cmp 1k
Ccmp cmp 0 5f

* Logic levels as 0/1 for the measures.
Bdone done_n 0 V = v(done) / {vdd}
Ben en_n 0 V = v(en) / {vdd}
Brange range_n 0 V = v(range) / {vdd}

.control
set num_threads=1
tran 0.5n 6u
* First calibration, rst_n rise at 1 us.
meas tran code_1 find v(code) at=2.9u
meas tran t_done_1 when v(done_n)=0.5 rise=1
meas tran t_en_off_1 when v(en_n)=0.5 fall=1
meas tran en_at_1 find v(en_n) at=2.9u
* Second calibration, rst_n rise at 3.5 us.
meas tran code_2 find v(code) at=5.9u
meas tran t_done_2 when v(done_n)=0.5 rise=2
let cal_us_1 = (t_done_1 - 1u) * 1e6
let cal_us_2 = (t_done_2 - 3.5u) * 1e6
let en_off_us_1 = (t_en_off_1 - 1u) * 1e6
meas tran done_at_1 find v(done_n) at=2.9u
meas tran done_at_2 find v(done_n) at=5.9u
meas tran range_at_1 find v(range_n) at=2.9u
meas tran range_at_2 find v(range_n) at=5.9u
let t_search_end_2 = t_done_2 - 5n
meas tran range_search_2 max v(range_n) from=3.51u to=$&t_search_end_2
echo "code_1 = $&code_1"
echo "done_1 = $&done_at_1"
echo "cal_us_1 = $&cal_us_1"
echo "range_1 = $&range_at_1"
echo "en_off_us_1 = $&en_off_us_1"
echo "code_2 = $&code_2"
echo "done_2 = $&done_at_2"
echo "cal_us_2 = $&cal_us_2"
echo "range_2 = $&range_at_2"
echo "range_searching_2 = $&range_search_2"
* A smoke test that fails says so: expected codes 37 and 63, done within 1.1 us of rst_n, en low
* after done, range low at 37, high at 63 and low through the search that ends there.
* (ok stays 0 if a measure failed and left a figure undefined)
let ok = 0
let ok_1 = (code_1 eq 37) and (done_at_1 gt 0.5) and (cal_us_1 le 1.1) and (en_at_1 lt 0.5)
let ok_2 = (code_2 eq 63) and (done_at_2 gt 0.5) and (cal_us_2 le 1.1)
let ok_range = (range_at_1 lt 0.5) and (range_at_2 gt 0.5) and (range_search_2 lt 0.5)
let ok = ok_1 and ok_2 and ok_range
if ok eq 0
  echo "cosim smoke test FAILED"
  quit 1
end
echo "cosim smoke test passed"
.endc

.end
