* poplar-sense core: body-driven composite-cascode TIA and its 1:2 replica
* Hand-written. The photodiode drives the n-wells of MA and MB, the gates carry only bias. The
* technique is the body-driven composite cascode of "Performance Evaluation of Gate-Driven and
* Body-Driven MOS-Based Transimpedance Amplifiers", section 4.4.

.subckt core vdd vss in out fb in_r ref fb_r vbp vbn vbnc vbp_r vbn_r vbnc_r

* tia pair, wells on in
* MA sits in triode with about 30 mV across it, so MB keeps most of Vf. L = 0.2 um on the source
* side halves MA's flicker against 0.13 um for a little more gate-to-body capacitance; drawn as
* 6 wells of 10 fingers.
xma  xa   vbp  vdd  in   sg13_lv_pmos w=600u l=0.2u ng=60
xmb  out  vbp  xa   in   sg13_lv_pmos w=600u l=0.3u ng=60

* tia load, 19.5 x the bias reference
* weak-to-moderate inversion keeps the cascode's floor near 0.25 V at slow
xmc  out  vbnc ya   vss  sg13_lv_nmos w=312u l=0.5u ng=52
xmn  ya   vbn  vss  vss  sg13_lv_nmos w=312u l=2u ng=52

* feedback
* 56 squares and 24 fF of cmim beside MB's drain-to-well junction (about 0.1 pF): 20 MHz with
* 53 to 57 degrees on the whole loop at full scale, where the break at fb reads 1 to 2 more
xrf  fb   in   vss  rppd w=1u l=56u
xcf  fb   in   cap_cmim w=4u l=4u

* replica pair and load, 1:2 at the same density
* out is read against ref, so the replica's own noise counts: at 1:4 it was twice the TIA's
xmar xar  vbp_r vdd  in_r sg13_lv_pmos w=300u l=0.2u ng=30
xmbr ref  vbp_r xar  in_r sg13_lv_pmos w=300u l=0.3u ng=30
xmcr ref  vbnc_r yr  vss  sg13_lv_nmos w=156u l=0.5u ng=26
xmnr yr   vbn_r vss  vss  sg13_lv_nmos w=156u l=2u ng=26

* replica feedback, 2:1 impedances
* Cpr stands in for the photodiode, so that the replica answers its gate and load lines as the
* TIA does and their noise cancels in out - ref
xrfr fb_r in_r vss  rppd w=1u l=112u
xcfr fb_r in_r cap_cmim w=7u l=7u
xcpr in_r vdd  cap_cmim w=25.9u l=25.9u
.ends core
