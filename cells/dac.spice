* dac: 6-bit binary-weighted steered nMOS current DAC with its opposing pMOS pedestal.
*
* Nulls the input offset of either sign: the net current sunk from `in` runs from about
* -2.6 uA (code 0, pedestal alone) to about +6.85 uA (code 63), against the rows
* isink_code0_ua <= -2 and isink_code63_ua >= 6 (specification, "The rows"; architecture,
* "Blocks: one file each").
*
* Sinks. 63 identical unit nMOS, 1 2 4 8 16 32 to the bits, each 150 nA (I_LSB). Each weight's
* units share one drain node t<k>, which a pair of nMOS switches steers: b<k> high, to `in`;
* b<k> low, to vdd (dumped), so the unit sources never switch off. Both switches take the full
* supply on their gate when on, so t<k> sits at the same level in both states and the weight's
* current does not depend on the code. Each bit's complement comes from its own inverter.
* Pedestal. 4 unit pMOS, W/L = 5u/16u, from vdd into `in`, about 0.65 uA each (2.6 uA). Its
* Vsd is only Vf, about 0.2 V, so it runs long-channel at the edge of weak inversion (gm/Id about
* 7.8 /V): deeper in weak inversion it would stay flatter but its shot-like channel noise would
* reach 2qI (0.91 pA/rtHz at 2.6 uA), over the pedestal's 0.9 pA/rtHz budget at 1 MHz.
*
* Contract with the bias cell (it sources the two gate lines; nothing here draws DC from them):
*   vbn_dac: gate and drain of a diode-connected reference of N = 8 copies of the DAC unit
*            below (sg13_lv_nmos W = 0.3u, L = 40u, source and bulk on vss), carrying
*            8 x 150 nA = 1.2 uA. The line sees about 6.4 pF of unit gates (101 fF a unit;
*            7.2 pF with the reference's own); with the reference's gm (about 6.9 uS) that is a
*            pole near 150 kHz, which holds the reference's noise at 1 MHz to about 0.28 pA/rtHz
*            at `in` (code 45, typical).
*   vbp_ped: gate of a reference of 1 copy of the pedestal unit below (sg13_lv_pmos W = 5u,
*            L = 16u, source and n-well on vdd), carrying 0.65 uA, its drain held at the same
*            Vsd as the pedestal's (vdd - Vf, the level of `in`) by a low-voltage cascode.
*            The line sees about 2.8 pF of pedestal gates (0.70 pF a unit; 3.5 pF with the
*            reference's own); with the reference's gm (about 5 uS) that is a pole near
*            230 kHz: the reference then adds about 0.37 pA/rtHz at `in` at 1 MHz (unfiltered,
*            a 4:1 ratio would make it twice the pedestal's own).
*   Reference currents in all: 1.2 + 0.65 = 1.85 uA. Any filter the bias cell adds on these
*   lines only lowers their share of the bias lines' noise budget.
*
* Levels (in = vdd - 0.2 V): vbn_dac about 0.52 V typical, 0.55 V slow, 0.48 V fast;
* vbp_ped about vdd - 0.57 V typical, vdd - 0.62 V slow, vdd - 0.51 V fast.

.subckt dac vdd vss in b0 b1 b2 b3 b4 b5 vbn_dac vbp_ped

* --- Bit complements: one minimum inverter each, driving only its dump switch's gate
xi0p nb0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi0n nb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p nb1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n nb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p nb2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi2n nb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi3p nb3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi3n nb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi4p nb4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi4n nb4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi5p nb5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi5n nb5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* --- Steering switches: minimum L; width grows with the weight so that each stays in weak to
* moderate inversion as a cascode (Vgs 0.44 to 0.58 V with body effect), leaving t<k> at
* 0.42 V or more at 1.0 V, slow, above the units' saturation voltage (about 0.25 V).
xs0 in  b0  t0 vss sg13_lv_nmos w=0.3u l=0.13u
xd0 vdd nb0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 in  b1  t1 vss sg13_lv_nmos w=0.3u l=0.13u
xd1 vdd nb1 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xs2 in  b2  t2 vss sg13_lv_nmos w=0.3u l=0.13u
xd2 vdd nb2 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xs3 in  b3  t3 vss sg13_lv_nmos w=0.6u l=0.13u
xd3 vdd nb3 t3 vss sg13_lv_nmos w=0.6u l=0.13u
xs4 in  b4  t4 vss sg13_lv_nmos w=1.2u l=0.13u
xd4 vdd nb4 t4 vss sg13_lv_nmos w=1.2u l=0.13u
xs5 in  b5  t5 vss sg13_lv_nmos w=2.4u l=0.13u
xd5 vdd nb5 t5 vss sg13_lv_nmos w=2.4u l=0.13u

* --- Unit sinks, 150 nA each. W/L = 0.3u/40u puts the unit in strong inversion (gm/Id about
* 5.7 /V, Vgs about 0.52 V typical): channel noise about 0.48 x sqrt(2qI), so code 45 makes
* about 0.67 pA/rtHz (a weak-inversion sink would make 1.47). The long channel keeps the
* output flat from Vds 0.25 V up, and its 12 um2 gives about 1 % current matching a unit.
* bit 0: 1 unit
xu0_0 t0 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
* bit 1: 2 units
xu1_0 t1 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu1_1 t1 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
* bit 2: 4 units
xu2_0 t2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu2_1 t2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu2_2 t2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu2_3 t2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
* bit 3: 8 units
xu3_0 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_1 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_2 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_3 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_4 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_5 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_6 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu3_7 t3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
* bit 4: 16 units
xu4_0  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_1  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_2  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_3  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_4  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_5  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_6  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_7  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_8  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_9  t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_10 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_11 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_12 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_13 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_14 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu4_15 t4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
* bit 5: 32 units
xu5_0  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_1  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_2  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_3  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_4  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_5  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_6  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_7  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_8  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_9  t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_10 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_11 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_12 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_13 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_14 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_15 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_16 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_17 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_18 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_19 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_20 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_21 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_22 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_23 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_24 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_25 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_26 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_27 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_28 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_29 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_30 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xu5_31 t5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u

* --- Pedestal, always on: 4 units of 5u/16u, 0.65 uA each. The model's saturation voltage is
* about 0.22 V, so at Vsd = 0.2 V it runs at the edge of saturation: the current falls about
* 7 % (10 % fast) as Vsd drops from 0.2 to 0.15 V. That costs nothing at rest, since its
* reference sits at the same Vsd, and the output resistance (about 0.5 MOhm in all) is far
* above the TIA's input impedance. Channel noise at 1 MHz about 0.68 pA/rtHz typical
* (0.63 slow, 0.74 fast); the long channel keeps flicker under 0.04 pA/rtHz there.
* Drain junction and overlap add about 0.22 pF to `in`.
xp0 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp1 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp2 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp3 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u

.ends dac
