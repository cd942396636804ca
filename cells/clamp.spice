* poplar-sense clamp: the input wells held near vdd at power-up, out held above its range in overload
* Hand-written.

.subckt clamp vdd vss rst_n in out ref vbn

* power-up
* The gate line starts at vdd with the supply, so the pair is off while the loads pull out and ref
* down, and Rf pulls the wells after them (0.8 V of forward bias at slow). While rst_n is low out
* and ref sit at vdd and the wells follow through Rf, so after rst_n rises the loop settles from
* the reverse-biased side.
xmk  out  rst_n vdd  vdd sg13_lv_pmos w=10u l=0.13u
xmkr ref  rst_n vdd  vdd sg13_lv_pmos w=5u l=0.13u

* overload
* Once out falls below lo, xmo carries the photocurrent beyond full scale from in to out, so the
* load stays in saturation and the wells stay below vdd. lo sits 340 squares of rppd below vdd,
* so it follows Rf's corner and the full-scale level of out; xmd is xmo's threshold.
xrl  vdd  lo    vss  rppd w=1u l=340u
xr2  vdd  vcl   vss  rppd w=1u l=650u
xmd  vcl  vcl   lo   vss sg13_lv_nmos w=1u l=0.5u
xml  lo   vbn   vss  vss sg13_lv_nmos w=16u l=2u
xcl  vcl  vdd   cap_cmim w=30u l=30u
xmo  in   vcl   out  vss sg13_lv_nmos w=8u l=0.5u
.ends clamp
