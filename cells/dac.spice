* poplar-sense dac: 6-bit binary-weighted steered nMOS current dac with its opposing pMOS pedestal
* Hand-written. The net sink from `in` runs from about -2.4 uA (code 0, the pedestal alone) to
* about +10 uA (code 63), so offsets of either sign can be nulled.
* The bias cell feeds vbn_dac from 128 diode-connected copies of the unit sink and vbp_ped from a
* pedestal unit whose drain is held at the level of `in`. Nothing here draws DC from either line.

.subckt dac vdd vss in b0 b1 b2 b3 b4 b5 en vbn_dac vbp_ped

* bit complements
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
xiep nen en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xien nen en vss vss sg13_lv_nmos w=0.15u l=0.13u

* steering switches, on to the cascode's source, off to vdd
* The units never switch off. An on switch is in triode, so the units' drains sit at the
* cascode's source and not a gate voltage below the bits' high level, which is vdd.
xs0 sc  b0  t0 vss sg13_lv_nmos w=0.3u l=0.13u
xd0 vdd nb0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 sc  b1  t1 vss sg13_lv_nmos w=0.3u l=0.13u
xd1 vdd nb1 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xs2 sc  b2  t2 vss sg13_lv_nmos w=0.3u l=0.13u
xd2 vdd nb2 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xs3 sc  b3  t3 vss sg13_lv_nmos w=0.6u l=0.13u
xd3 vdd nb3 t3 vss sg13_lv_nmos w=0.6u l=0.13u
xs4 sc  b4  t4 vss sg13_lv_nmos w=1.2u l=0.13u
xd4 vdd nb4 t4 vss sg13_lv_nmos w=1.2u l=0.13u
xs5 sc  b5  t5 vss sg13_lv_nmos w=2.4u l=0.13u
xd5 vdd nb5 t5 vss sg13_lv_nmos w=2.4u l=0.13u
* half a unit, dumped while en is high: the search finds the code below the null and the half
* unit that joins at done centres the error on it, within half an LSB
xsh sc  nen th  vss sg13_lv_nmos w=0.3u l=0.13u
xdh vdd en  th  vss sg13_lv_nmos w=0.3u l=0.13u

* cascode, shared by every bit that is on
* Its gate line vgc is ground-referenced and held by 1 pF, so sc is quiet at 10 MHz. vgc is one
* pedestal unit's 0.625 uA in a 0.3u/30u diode: 0.78 to 0.84 V, which leaves the units 0.37 V at
* slow and the cascode 0.42 V. 16 um, since a wider cascode took bandwidth from the TIA.
xpgc vgc  vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xngc vgc  vgc  vss  vss sg13_lv_nmos w=0.3u l=30u
xcgc vgc  vss  cap_cmim w=26u l=26u
xcc  in   vgc  sc   vss sg13_lv_nmos w=16u l=0.3u ng=4

* supply feed-forward into `in`
* The wells of the TIA's pair load `in` with about 0.4 pF to vss, and `in` follows vdd, so vdd
* draws j w C v through Rf. This cmim returns the like current through the cascode. The 10 kOhm
* in series makes it lag by 19 degrees at 10 MHz, as the error does through the TIA, and keeps
* the cmim from loading `in` at the TIA's bandwidth.
xcsc vdd  scr  cap_cmim w=19u l=19u
xrsc scr  sc   vss rppd w=1u l=38u

* bleed, four units in series
* About a quarter of a unit, always on, so that sc is held at code 0 as well.
xub_0 sc   vbn_dac ub1 vss sg13_lv_nmos w=0.3u l=40u
xub_1 ub1  vbn_dac ub2 vss sg13_lv_nmos w=0.3u l=40u
xub_2 ub2  vbn_dac ub3 vss sg13_lv_nmos w=0.3u l=40u
xub_3 ub3  vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u

* half unit, two unit devices in series
xuh_0 th  vbn_dac uh1 vss sg13_lv_nmos w=0.3u l=40u
xuh_1 uh1 vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u

* unit sinks, 0.3u/40u
* Strong inversion keeps the channel noise near half of 2qI (code 45 makes about 0.67 pA/rtHz, a
* weak-inversion sink 1.47).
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

* pedestal, 4 units of 5u/16u
* With only Vf across it the pedestal sits at the edge of saturation, which costs nothing because
* its reference sees the same Vsd.
xp0 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp1 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp2 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u
xp3 in vbp_ped vdd vdd sg13_lv_pmos w=5u l=16u

.ends dac
