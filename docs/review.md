# poplar-sense: review table

Each finding of the design review of the architecture (R1-R10) and of its second review (S1-S3),
with the test or run that shows it handled, or the part still to come. "signoff run" is
`signoff run signoff/poplar.toml`; its figures here are from the schematic (no block is drawn
yet), from the run named in the README's table of results.

## Design review of the architecture

| id | finding | handled by | test or run that shows it | status |
|---|---|---|---|---|
| R1 | Transimpedance omits the feed-forward term; the kit's body factor is small | TIA branch about 265 uA (gmb of MA and MB together about 2.1 mS at typ), Rf 15.1 kOhm typical | tia_ac at every corner (transimpedance row; 80.6 dBOhm worst, at fast); tia_ac prints Id, gm and gmb of MA and MB (op_ma_*, op_mb_*) | shown |
| R2 | Bias filter against start-up | kit-MOS switches short both filter resistors while rst_n is low | startup at every corner (2.8 us worst, at slow); `make powerup` is not built yet (pending `powerup`) | partly shown; powerup pending |
| R3 | Bias-line noise multiplied by gm/gmb; vbn unfiltered | vbp and vbn each filtered by 1 MOhm rppd and 10 pF cap_cmim | tia_noise at every corner (2.42 pA/rtHz worst, at fast), printing the five largest contributors referred to the input | shown |
| R4 | A bias diode like MA gives no usable rest point | replica bias: a 1:20 diode-connected MA/MB stack with its well held at vdd - 10 uA x 20 kOhm | tia_fwd at every corner (rest forward bias vfwd_rest_v 0.20-0.22 V; worst 0.222 V at slow); crossings pending | shown; crossings pending |
| R5 | Full-scale headroom at slow and hot | weak-inversion cascode load, Vf held by R4, Rf 15.1 kOhm | tia_fwd prints load_margin_mv, min(Vds - Vdsat) of the load at full scale (57 mV at slow); the slow-and-hot crossing is pending | partly shown; crossing pending |
| R6 | DAC range margin and pedestal headroom | pedestal reference at the same Vsd as the pedestal (cascode to vdd - Vf); range centred on -2.5...+9.8 uA | dac at every corner (code 0: -2.50 uA worst; code 63: 8.84 uA worst, both at slow) | shown |
| R7 | One clock a bit leaves no settling time | code at edge k, strobe from edge k+1, cmp taken at the falling edge after: two clocks a bit | sar_sim checks the order of code change, strobe and capture (0 failures); chain at every corner: cal_us 1.42 us, err_mv 1.35 mV worst | shown |
| R8 | Cf too small for 45 degrees (partly rejected) | two-node model; Cf 0.22 pF | tia_loop at Cpd 0.5, 1, 2, 3 pF and replica_loop, every corner (91.1 and 60.0 degrees worst) | shown |
| R9 | Small-signal benches without the dark current | every bench applies 3 uA with the DAC at the cancelling code (benches/search.ctl finds it by the search's own trials) | the bench decks: tia_ac, tia_loop, replica_loop, tia_noise and tia_fwd include benches/fixture.inc and benches/search.ctl; tia_ac prints out_minus_in_v (under 3 mV) | shown |
| R10 | CI time of the chain | the chain starts from its operating point, rst_n rises at 1 us, the run ends at 4 us | 28 chain runs (3 corners, 20 samples at slow, 5 at fast) in the signoff run; one chain run takes about 1 minute on one core | shown |

## Second review of the plan

| id | case | handled by | test or run that shows it | status |
|---|---|---|---|---|
| S1 | Mismatch in the vbp replica bias moves `in` by the threshold difference times gm/gmb, and TIA and replica move together, so calibration hides it | Budget: the bias cell's stack (MA 40u/0.13u, MB 40u/0.3u) and the load mirrors' references are the small devices; their threshold mismatch, times gm/gmb of about 5, moves `in` by tens of mV. The chain prints vfwd_v (largest vdd - in after calibration, the falling edge of the 30 uA pulse included) and zt_kohm in every sample | project rows forward_bias_mismatch and transimpedance_mismatch (the 20 samples at slow, -40 and 85 C) and forward_bias_mismatch_fast, transimpedance_mismatch_fast (5 samples at fast): vdd - in 0.182-0.251 V at slow and 0.184-0.195 V at fast; zt 13.5 kOhm worst at slow, 11.0 kOhm worst at fast; cal_error_mismatch 4.2 mV worst | shown |
| S2 | The n-well carries the signal, but its series resistance and substrate capacitance were in no netlist | core holds rwa/rwb (100 Ohm) and cdwa/cdwb (92 fF) on the TIA's wells and rwar/rwbr (400 Ohm), cdwar/cdwbr (33 fF) on the replica's; the loop benches see them | tia_loop typ at 2 pF with each TIA well's resistance at 100 Ohm, 1 kOhm and 3 kOhm (hand run on signoff's deck): 93.6, 92.0 and 88.8 degrees. The layout rule (taps along both long sides, estimated well R and C kept in the extracted netlist) is in pending `layout-core` | schematic: handled; layout: not built yet |
| S3 | The core's ports gave the loop benches nowhere to break the loop | core has ports fb and fb_r (output ends of Rf, Cf and of Rf_r, Cf_r); cells/poplar.spice joins them to out and ref; poplar_open leaves them open | tia_loop and replica_loop inject at fb and fb_r on the real cell | fixed |
