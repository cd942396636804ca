* poplar-sense comparator: sampled strongarm latch with clock gate and sr latch
* Hand-written. cmp is high when inp was above inn at the last strobe with en high.
* Kickback: each gate of the nMOS pair sits on a sampling capacitor that a pMOS switch ties to its
* input only while the latch rests in reset, so the pair's charge never reaches out or ref.
* Offset: pair 16/0.5 (8 um2 a side), cross-coupled nMOS 5/0.5, about 2.7 mV sigma in all.

.subckt comparator vdd vss inp inn clk en cmp

* clock gate, nand(clk, en)
* en's nMOS sits next to the output, so with en low clk toggles only a gate and one inner node
Xgp1  gb   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xgp2  gb   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xgn1  gb   en   gn   vss  sg13_lv_nmos w=0.5u l=0.13u
Xgn2  gn   clk  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* latch clock lat, about 0.5 ns behind gb so that the switches open before the strobe
Xi1p  d1   gb   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi1n  d1   gb   vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi2p  d2   d1   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi2n  d2   d1   vss  vss  sg13_lv_nmos w=0.15u l=1u

Xi3p  lat  d2   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
Xi3n  lat  d2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* switch phases sqn = nand(gb, rdy) for inn and sqp = nand(gb, rdy, en) for inp
* the switches stay open from the clock's rise until the latch has rested in reset again
Xi4p  e1   lat  vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi4n  e1   lat  vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi5p  e2   e1   vdd  vdd  sg13_lv_pmos w=0.3u l=1u
Xi5n  e2   e1   vss  vss  sg13_lv_nmos w=0.15u l=1u
Xi6p  rdy  e2   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xi6n  rdy  e2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
* With en low the inp switch stays open, so that out carries no sampling capacitor after
* calibration. The inn switch ignores en and stays closed on ref: a stale capacitor thrown onto ref
* as en rises left the replica about 12 mV off at the first strobe, 50 ns later, at typ.
* sqn's third input is tied on, so that both phases switch through the same stack
* each phase drives one switch and two dummies, so the gates and drivers are sized for that load;
* sqbp's and sqbn's nMOS stay at the minimum width, which gave the least kickback at the opening
Xsn1p sqn  gb   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsn2p sqn  rdy  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsn3p sqn  vdd  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsn1n sqn  gb   snx  vss  sg13_lv_nmos w=0.22u l=0.13u
Xsn2n snx  rdy  sny  vss  sg13_lv_nmos w=0.22u l=0.13u
Xsn3n sny  vdd  vss  vss  sg13_lv_nmos w=0.22u l=0.13u
Xsp1p sqp  gb   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsp2p sqp  rdy  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsp3p sqp  en   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xsp1n sqp  gb   spx  vss  sg13_lv_nmos w=0.22u l=0.13u
Xsp2n spx  rdy  spy  vss  sg13_lv_nmos w=0.22u l=0.13u
Xsp3n spy  en   vss  vss  sg13_lv_nmos w=0.22u l=0.13u

* sampling switches
* Each switch's n-well is tied to its input: with the well on vdd the switch has over 250 kOhm at
* the lowest input at ss, 1.0 V, -40 C, and Cs no longer tracks a 60 mV step.
Xswp  inp  swp  ap   inp  sg13_lv_pmos w=3u l=0.13u
Xswn  inn  swn  an   inn  sg13_lv_pmos w=3u l=0.13u
* half-size dummies on both sides of each switch take up its channel charge
* swbp and swbn fall one stage ahead of swp and swn and rise a little slower (weak pMOS), so the
* dummies take the charge as the switches open and give it back as they close
Xdbpp swbp sqp  vdd  vdd  sg13_lv_pmos w=0.15u l=0.2u
Xdbpn swbp sqp  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xdqpp sqbp sqp  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xdqpn sqbp sqp  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xdspp swp  sqbp vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xdspn swp  sqbp vss  vss  sg13_lv_nmos w=0.25u l=0.13u
Xdbnp swbn sqn  vdd  vdd  sg13_lv_pmos w=0.15u l=0.2u
Xdbnn swbn sqn  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xdqnp sqbn sqn  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
Xdqnn sqbn sqn  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xdsnp swn  sqbn vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xdsnn swn  sqbn vss  vss  sg13_lv_nmos w=0.25u l=0.13u
Xdp1  inp  swbp inp  inp  sg13_lv_pmos w=1.5u l=0.13u
Xdp2  ap   swbp ap   inp  sg13_lv_pmos w=1.5u l=0.13u
Xdn1  inn  swbn inn  inn  sg13_lv_pmos w=1.5u l=0.13u
Xdn2  an   swbn an   inn  sg13_lv_pmos w=1.5u l=0.13u
* sampling capacitors, about 0.22 pF
Xcsp  ap   vss  cap_cmim w=12u l=12u
Xcsn  an   vss  cap_cmim w=12u l=12u

* strongarm latch
* the narrow, long tail keeps the pair at a low overdrive, whose gain divides the cross-coupled
* pair's offset
Xt    tail lat  vss  vss  sg13_lv_nmos w=0.5u l=1u

Xm1   xp   ap   tail vss  sg13_lv_nmos w=16u l=0.5u
Xm2   xn   an   tail vss  sg13_lv_nmos w=16u l=0.5u
* op falls when inp > inn
Xm3   op   on   xp   vss  sg13_lv_nmos w=5u l=0.5u
Xm4   on   op   xn   vss  sg13_lv_nmos w=5u l=0.5u
Xm5   op   on   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
Xm6   on   op   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
* reset
Xr1   op   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr2   on   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr3   xp   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
Xr4   xn   lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
* the tail too, so the pair rests fully off and its gate charge is the same when the switches
* open and close
Xr5   tail lat  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* The SR latch's input capacitance depends on its state, and an unequal load on op and on is an
* offset of a few mV, so each output drives one identical inverter.
Xb1p  opb  op   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb1n  opb  op   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb2p  onb  on   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb2n  onb  on   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb3p  sb   opb  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb3n  sb   opb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
Xb4p  rb   onb  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xb4n  rb   onb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* sr latch, sb low sets cmp
Xl1p  cmp  sb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl2p  cmp  cmpb vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl1n  cmp  sb   la   vss  sg13_lv_nmos w=0.3u l=0.13u
Xl2n  la   cmpb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xl3p  cmpb rb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl4p  cmpb cmp  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
Xl3n  cmpb rb   lb   vss  sg13_lv_nmos w=0.3u l=0.13u
Xl4n  lb   cmp  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

.ends comparator
