* poplar-sense core: body-driven composite-cascode TIA and its 1:4 replica
* Hand-written. The photodiode drives the n-wells of MA and MB, the gates carry only bias. The
* technique is the body-driven composite cascode of "Performance Evaluation of Gate-Driven and
* Body-Driven MOS-Based Transimpedance Amplifiers", section 4.4.

.subckt core vdd vss in out fb in_r ref fb_r vbp vbn vbnc vbp_r vbn_r vbnc_r

* tia pair, wells on in
* MA sits in triode with about 30 mV across it, so MB keeps most of Vf. Short L on the
* source side keeps the gate-to-body capacitance per gmb low; drawn as 8 wells of 10 fingers.
xma  xa   vbp  vdd  in   sg13_lv_pmos w=800u l=0.13u ng=80
xmb  out  vbp  xa   in   sg13_lv_pmos w=800u l=0.3u ng=80

* tia load, 26 x the bias reference
* weak-to-moderate inversion keeps the cascode's floor near 0.25 V at slow
xmc  out  vbnc ya   vss  sg13_lv_nmos w=416u l=0.5u ng=52
xmn  ya   vbn  vss  vss  sg13_lv_nmos w=416u l=2u ng=52

* feedback
* no capacitor: MB's drain-to-well junction (about 0.16 pF) alone gives 70 to 84 degrees
xrf  fb   in   vss  rppd w=1u l=60u

* replica pair and load, 1:4 at the same density, on bias lines of its own
* a shared vbp or vbnc let the TIA's pulse move ref by tens of mV
xmar xar  vbp_r vdd  in_r sg13_lv_pmos w=200u l=0.13u ng=20
xmbr ref  vbp_r xar  in_r sg13_lv_pmos w=200u l=0.3u ng=20
xmcr ref  vbnc_r yr  vss  sg13_lv_nmos w=104u l=0.5u ng=13
xmnr yr   vbn_r vss  vss  sg13_lv_nmos w=104u l=2u ng=13

* replica feedback, 4:1 impedances
* Cf_r stays: without it the replica's margin falls to 46 degrees at slow. Cpr stands in for
* the photodiode.
xrfr fb_r in_r vss  rppd w=1u l=240u
xcfr fb_r in_r cap_cmim w=6u l=6u
xcpr in_r vdd  cap_cmim w=18.3u l=18.3u
.ends core
