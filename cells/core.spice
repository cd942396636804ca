* poplar-sense: core -- the body-driven composite-cascode TIA and its 1:4 replica
*
* Hand-written. The photodiode drives the n-wells of MA and MB (node `in`); their gates carry
* only the bias vbp. Raising the wells raises |Vt|, the stack's current falls and `out` falls:
* a body transconductance gmb of about 2 mS (MA and MB together) drives the output node, and
* Rf/Cf close the shunt loop. Technique: "Performance Evaluation of Gate-Driven and Body-Driven
* MOS-Based Transimpedance Amplifiers", section 4.4 and Figure 6(b), the body-driven composite
* cascode; sized here with the architecture's two-node model and the kit's PSP cards.
*
* Operating point (typical, 1.2 V): with no net input current `out` = `in` = vdd - Vf, Vf about
* 0.2 V held by the replica bias in the bias cell, so the whole pMOS stack has only Vf across
* it. MA (source side) sits in triode with Vsd of about 25 mV; MB keeps the rest and is
* saturated in weak-to-moderate inversion. Branch 260 uA from the cascoded nMOS load
* (26 x ibias through the bias cell's 2-finger reference).
*
* Ports: fb and fb_r are the output ends of the feedback networks (Rf, Cf). The top level
* (cells/poplar.spice) joins fb to out and fb_r to ref; the loop benches break the loop there.
* The replica's input in_r is open but for its own Rf, Cf and a cap_cmim standing in for the
* photodiode (scaled 1:4), so that its loop has a margin like the main one.
*
* Estimated parasitics (schematic only; the extracted layout replaces them):
*   rw*  : series resistance of each n-well from its body contact to the `in` wiring, for a well
*          of about 45 um x 12 um tapped along both long sides (about 1 kOhm/sq assumed; the
*          layout must tap both long sides, else one-end taps give about 1.2 kOhm).
*   cdw* : each well's junction to the substrate, at zero bias (an upper bound): the kit's
*          n-well/substrate junction figures (ddnwpsub: 0.070 fF/um^2 and 0.47 fF/um) on a
*          45 x 12 um well give 92 fF, on a 12 x 12 um replica well 33 fF. Its leakage (pA) is
*          left out.
*   cw*  : wire loads of the signal nets.

.subckt core vdd vss in out fb in_r ref fb_r vbp vbn vbnc

* ---- main TIA -------------------------------------------------------------------------
* MA: source side, in triode. Short L for the least gate-to-body capacitance per gmb (the
* body node's capacitance adds to the photodiode's); 80 fingers of 10 um, one n-well.
xma  xa   vbp  vdd  wa   sg13_lv_pmos w=800u l=0.13u ng=80
* MB: drain side, saturated with about 0.17 V; L=0.3u for output resistance (T = gmb*Rout
* about 15), its own n-well.
xmb  out  vbp  xa   wb   sg13_lv_pmos w=800u l=0.3u ng=80
rwa  wa   in   100
rwb  wb   in   100
cdwa wa   vss  92f
cdwb wb   vss  92f
* Cascoded nMOS load, 52 fingers of 8u/2u: 26 times the bias cell's reference (10 uA in
* 2 fingers). L=2u for output resistance and matching; weak-to-moderate inversion so the
* floor stays about 0.25 V at the slow corner (out falls to about 0.4 V at full scale).
xmc  out  vbnc ya   vss  sg13_lv_nmos w=416u l=0.5u ng=52
xmn  ya   vbn  vss  vss  sg13_lv_nmos w=416u l=2u ng=52
* Feedback: Rf = 58 squares of rppd (about 15.1 kOhm typical, +-10 % at the resistor corners):
* Zt = (Rf - 1/gmb) T/(1+T) stays above 10 kOhm at bcs. Cf = 12 um x 12 um cap_cmim, 0.22 pF,
* in parallel with MB's drain-to-well junction (about 0.16 pF) for the loop's phase margin.
xrf  fb   in   vss  rppd w=1u l=58u
xcf  fb   in   cap_cmim w=12u l=12u
cwin in   vss  20f
cwout out vss  20f

* ---- replica: the same unit devices at the same current density, 1:4 ---------------------
xmar xar  vbp  vdd  war  sg13_lv_pmos w=200u l=0.13u ng=20
xmbr ref  vbp  xar  wbr  sg13_lv_pmos w=200u l=0.3u ng=20
rwar war  in_r 400
rwbr wbr  in_r 400
cdwar war vss  33f
cdwbr wbr vss  33f
xmcr ref  vbnc yr   vss  sg13_lv_nmos w=104u l=0.5u ng=13
xmnr yr   vbn  vss  vss  sg13_lv_nmos w=104u l=2u ng=13
* Impedances scaled 4:1 against the main loop: Rf_r = 4 Rf, Cf_r = Cf/4, and a 0.5 pF
* cap_cmim (18.3 um square) from in_r to vdd in place of the 2 pF photodiode.
xrfr fb_r in_r vss  rppd w=1u l=232u
xcfr fb_r in_r cap_cmim w=6u l=6u
xcpr in_r vdd  cap_cmim w=18.3u l=18.3u
cwinr in_r vss 10f
cwref ref  vss 20f
.ends core
