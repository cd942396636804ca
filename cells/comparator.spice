* poplar-sense comparator: sampled StrongARM latch with an nMOS input pair and an SR (NAND) latch.
*
* cmp = 1 when v(inp) > v(inn) at the strobe (rising clk, with en high); cmp holds through the
* reset phase and while en is low.
*
* Kickback. The inputs are the TIA output `out` and the replica output `ref`, each a 0.5 pF node
* behind about 10 kOhm. The input pair's gates take up tens of fC as their channels form and their
* drains fall, which such a node would see as tens of mV. So each gate sits on a sampling capacitor
* (cap_cmim) that a pMOS switch ties to its input only while the latch rests in reset:
*   gated clock rises -> the switches open; a short delay later the latch strobes;
*   gated clock falls -> the latch resets (tail included); a short delay later the switches close.
* The pair's charge thus moves between the sampling capacitor and the gate while the input is cut
* off, and has returned by the time the switch closes. Half-size dummies take up the switches' own
* channel charge. While en is low nothing switches: the switches stay closed (the sampling
* capacitors load the inputs like a fixed 0.25 pF) and the latch stays in reset.
*
* Sizes (lengths in um):
*   input pair 16/0.5: 8 um^2 a side, an offset sigma near 2 mV from the kit's lv nMOS mismatch
*   (3.9 mV.um in Vt); wide and short, at a low overdrive set by the tail, for a high gm/I.
*   cross-coupled nMOS 5/0.5: their Vt offset reaches the input divided only by the pair's gain in
*   the integration phase (about 2 here; about 1 with a long, strongly driven pair), so they get
*   area too: about 1.9 mV of input offset sigma from them, 2.7 mV in all.
*   Cs 12 x 12 um cap_cmim (about 0.22 pF) per side: holds the level while the pair's channel
*   forms; small enough that the switches track a 60 mV step at the lowest common mode.
*   latch pMOS 2/0.5: their offset reaches the input divided by about 10.

.subckt comparator vdd vss inp inn clk en cmp

* --- clock gate and phases --------------------------------------------------------------------
* nand(clk, en): en's nMOS next to the output, clk's at the bottom, so with en low the output node
* is held high by en's pMOS and clk toggles only a gate and one internal node (no supply charge).
Xgp1  gb   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xgp2  gb   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xgn1  gb   en   gn   vss  sg13_lv_nmos w=0.5u l=0.13u
Xgn2  gn   clk  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* lat, the latch clock, is gb through three inverters; the first two have long channels and set
* the delay (about 0.5 ns typical) by which the switches open (from gb, three gates) before the
* strobe
Xi1p  d1   gb   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi1n  d1   gb   vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi2p  d2   d1   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi2n  d2   d1   vss  vss  sg13_lv_nmos w=0.15u l=1u
* lat drives the tail and the five reset pMOS: a larger inverter
Xi3p  lat  d2   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
Xi3n  lat  d2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* rdy = not lat, two long-channel stages later: high once the latch has been back in reset for a
* while (its nodes settle well within that time). sq = nand(gb, rdy), and with it the switch gate
* sw, is high (switches open) from the gated clock's rise until the latch has rested in reset again.
Xi4p  e1   lat  vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi4n  e1   lat  vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi5p  e2   e1   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi5n  e2   e1   vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi6p  rdy  e2   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xi6n  rdy  e2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xs1p  sq   gb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xs2p  sq   rdy  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xs1n  sq   gb   sx   vss  sg13_lv_nmos w=0.3u l=0.13u
Xs2n  sx   rdy  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* --- sampling switches and capacitors ---------------------------------------------------------
* pMOS switches, each in its own n-well tied to its input (no body effect), gate swung vss..vdd.
* 3/0.13: about 18 kOhm at the lowest input (vdd - 0.45 at ss, 1.0 V, -40 C), so Cs tracks a
* 60 mV step to far below 0.1 mV within the reset phase. (With the well on vdd the switch has
* over 250 kOhm there.)
Xswp  inp  sw   ap   inp  sg13_lv_pmos w=3u l=0.13u
Xswn  inn  sw   an   inn  sg13_lv_pmos w=3u l=0.13u
* half-size dummies, source and drain shorted, on both sides of each switch and driven by swb:
* they take up the channel and overlap charge that a switch gives off as it opens (and give it
* back as it closes), so neither the input nor the sampled level sees it.
* Gate timing of the dummies against the switches: a switch stops conducting early in the rise
* of sw and starts late in its fall, a dummy the other way round in swb. So swb falls one stage
* ahead of sw (sq -> swb, against sq -> sqb -> sw) and rises a little slower (weak pMOS): as the
* switches open the dummies take the charge at once, and as they close they give it back while
* the switches take theirs.
Xdbp  swb  sq   vdd  vdd  sg13_lv_pmos w=0.3u l=0.2u
Xdbn  swb  sq   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xdqp  sqb  sq   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xdqn  sqb  sq   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xdsp  sw   sqb  vdd  vdd  sg13_lv_pmos w=1u l=0.13u
Xdsn  sw   sqb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xdp1  inp  swb  inp  inp  sg13_lv_pmos w=1.5u l=0.13u
Xdp2  ap   swb  ap   inp  sg13_lv_pmos w=1.5u l=0.13u
Xdn1  inn  swb  inn  inn  sg13_lv_pmos w=1.5u l=0.13u
Xdn2  an   swb  an   inn  sg13_lv_pmos w=1.5u l=0.13u
* Cs 12 x 12 um cap_cmim (about 0.22 pF) per side
Xcsp  ap   vss  cap_cmim w=12u l=12u
Xcsn  an   vss  cap_cmim w=12u l=12u

* --- StrongARM latch ---------------------------------------------------------------------------
* tail: on during evaluation only; narrow and long, so that it sets the current and the pair runs
* at a low overdrive (high gm/I): that gain divides the cross-coupled nMOS's offset
Xt    tail lat  vss  vss  sg13_lv_nmos w=0.5u l=1u
* input pair: xp falls faster when inp is higher
Xm1   xp   ap   tail vss  sg13_lv_nmos w=16u l=0.5u
Xm2   xn   an   tail vss  sg13_lv_nmos w=16u l=0.5u
* cross-coupled pair; op is the inp side's output and falls when inp > inn
Xm3   op   on   xp   vss  sg13_lv_nmos w=5u l=0.5u
Xm4   on   op   xn   vss  sg13_lv_nmos w=5u l=0.5u
Xm5   op   on   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
Xm6   on   op   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
* reset: outputs and the pair's drains to vdd while lat is low (no memory from the last decision)
Xr1   op   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr2   on   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr3   xp   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr4   xn   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
* the tail too: the pair then rests fully off (Vgs <= 0) with a gate charge that is the same at the
* sampling instant and when the switches close again, so nothing is left to kick the inputs
Xr5   tail lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

* --- output buffers: the same small inverter on op and on ------------------------------------
* The SR latch's input capacitance depends on its state (a NAND's nMOS sees its source grounded or
* floating), and an unequal load on op/on is an offset: a load step of a few percent costs mV. Each
* output therefore drives one identical inverter, whose load does not depend on cmp.
Xb1p  opb  op   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb1n  opb  op   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb2p  onb  on   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb2n  onb  on   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb3p  sb   opb  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb3n  sb   opb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb4p  rb   onb  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb4n  rb   onb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* --- SR latch of NAND gates: cmp = nand(sb, cmpb), cmpb = nand(rb, cmp) ------------------------
* sb (op buffered) low sets cmp; rb low resets it; both high (reset phase) hold it
Xl1p  cmp  sb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl2p  cmp  cmpb vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl1n  cmp  sb   la   vss  sg13_lv_nmos w=0.3u l=0.13u
Xl2n  la   cmpb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xl3p  cmpb rb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl4p  cmpb cmp  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl3n  cmpb rb   lb   vss  sg13_lv_nmos w=0.3u l=0.13u
Xl4n  lb   cmp  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

.ends comparator
