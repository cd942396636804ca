* poplar-sense bias: cascoded mirror of ibias, replica bias for vbp, the shared gate and load lines
* Hand-written. Every current is a ratio of the 10 uA that flows into ibias.

.subckt bias vdd vss ibias rst_n ref vbp vbn vbnc vbnc_r vbp_ped vbn_dac

* nMOS reference
* 2 fingers of 8u/2u at 10 uA, gate on the input node (wide-swing)
xmn0  nr0   ibias vss   vss  sg13_lv_nmos w=16u l=2u ng=2
xmc0  ibias vbnc  nr0   vss  sg13_lv_nmos w=16u l=0.5u ng=2
* cascode gate, a long diode at 5 uA, leaving 0.15 to 0.2 V across the bottom devices
xmbc  vbnc  vbnc  vss  vss  sg13_lv_nmos w=2u l=8u ng=1
* the replica's cascode gate has a diode of its own, and vbnc 10 pF to vss, because MC's
* gate-to-drain capacitance pulls vbnc with out and, through the reference's cascode, ibias too
xmbcr vbnc_r vbnc_r vss vss sg13_lv_nmos w=2u l=8u ng=1
xcbc1 vbnc  vss   cap_cmim w=57.7u l=57.7u
xcbc2 vbnc  vss   cap_cmim w=57.7u l=57.7u

* pMOS mirror
* Every ratio is a count of equal fingers, since narrow or short copies mirror badly. xmn1 has no
* cascode: vbnc comes from this branch, and a feed cascoded by vbnc could not start.
xmn1  vpm   ibias vss   vss  sg13_lv_nmos w=8u l=2u ng=1
xmp0  vpm   vpm   vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8
xmp1  vbnc  vpm   vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8
xmp2  vbnc_r vpm  vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8

* well level
* 10 uA through 96 squares of rppd: wl 0.25 V below vdd, where `in` rests 0.21 V below
xrvf  vdd   wl    vss   rppd w=1u l=96u
xmn2  nw2   ibias vss  vss  sg13_lv_nmos w=16u l=2u ng=2
xmc2  wl    vbnc  nw2   vss  sg13_lv_nmos w=16u l=0.5u ng=2
* the stack's gate-to-body capacitance kicks wl with vbp, and vbp follows wl
xcwl  vdd   wl    cap_cmim w=57.7u l=57.7u

* replica bias for vbp
* 4 fingers each of MA and MB at the core's density, 13 uA
xmab  xab   vbp   vdd  wl   sg13_lv_pmos w=40u l=0.2u ng=4
xmbb  vbp   vbp   xab  wl   sg13_lv_pmos w=40u l=0.3u ng=4
xmn3  nb3   ibias vss  vss  sg13_lv_nmos w=20.8u l=2u ng=2
xmc3  vbp   vbnc  nb3  vss  sg13_lv_nmos w=20.8u l=0.5u ng=2

* reset inverter
xmpi  rst   rst_n vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xmni  rst   rst_n vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* gate line
* TIA and replica share vbp unfiltered, so its noise is common to out and ref. MB's
* gate-to-drain overlap kicks about 0.1 pF x 0.4 V into vbp with a full-scale swing of out, and
* ref follows vbp six times over, so vbp carries 30 pF of cmim and about 80 pF of pMOS in
* inversion (5 to 7 fF/um2 at 0.3 to 0.45 V). Thin-oxide nMOS would give twice that from vbp to
* vss but leak 1 nA/um2 at 1 V and 85 C, against the 13 uA that sets vbp.
* Short channels: at L = 10 um the pMOS's own channel resistance put 1.9 pA/rtHz on the input
* at 10 MHz.
xcfp1 vdd   vbp   cap_cmim w=70.5u l=70.5u
xcfp2 vdd   vbp   cap_cmim w=70.5u l=70.5u
xcfp3 vdd   vbp   cap_cmim w=70.5u l=70.5u
xcfp4 vdd   vbp   cap_cmim w=70.5u l=70.5u
xcgp1  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp2  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp3  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp4  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp5  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp6  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp7  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp8  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp9  vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp10 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp11 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp12 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp13 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp14 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp15 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp16 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp17 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp18 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp19 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp20 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp21 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp22 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp23 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp24 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp25 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp26 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp27 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp28 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp29 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp30 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp31 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25
xcgp32 vdd   vbp   vdd  vdd  sg13_lv_pmos w=250u l=2u ng=25

* load line
* shared by both loads and filtered, so that its resistor's noise is common too
xrfn  ibias vbn  vss  rppd w=0.5u l=1923u
xcfn1 vbn   vss   cap_cmim w=57.7u l=57.7u
xcfn2 vbn   vss   cap_cmim w=57.7u l=57.7u
xswn2 ibias rst  vbn  vss  sg13_lv_nmos w=4u l=0.13u

* reference output
* 20 pF to vdd slows the replica's loop to about 2 MHz, so that its own noise above that stays
* off ref and the gate line's kick reaches ref smoothed
xcrf1 ref   vdd   cap_cmim w=57.75u l=57.75u
xcrf2 ref   vdd   cap_cmim w=57.75u l=57.75u
xcrf3 ref   vdd   cap_cmim w=57.75u l=57.75u
xcrf4 ref   vdd   cap_cmim w=57.75u l=57.75u

* dac reference, 128 copies of the unit sink at 25 uA
* No filter resistor: the sinks' gates leak up to 19 nA (ff, 1.32 V, 85 C), which across 1 MOhm
* moved every sink by two codes after the search. The large bank keeps the leak at 0.08 % and its
* own noise low. Its 40 pedestal units sit on a line of their own (vbp_dr), not on vbp_ped, which
* the pedestal's gates kick when `in` falls from vdd at rst_n's rise, and not on vpm, which
* follows vdd since xmn1 has no cascode.
xmpd1 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd2 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd3 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd4 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd5 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd6 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd7 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd8 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd9 pdd   vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpd10 pdd  vbp_dr  vdd vdd  sg13_lv_pmos w=20u l=16u ng=4
xmpdc vbn_dac vcg pdd vdd  sg13_lv_pmos w=80u l=1u ng=40
xcfd1 vbn_dac vss cap_cmim w=70.71u l=70.71u
xcfd2 vbn_dac vss cap_cmim w=70.71u l=70.71u
* four unit fingers a device
xmd1  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd2  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd3  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd4  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd5  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd6  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd7  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd8  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd9  vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd10 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd11 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd12 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd13 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd14 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd15 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd16 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd17 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd18 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd19 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd20 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd21 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd22 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd23 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd24 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd25 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd26 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd27 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd28 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd29 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd30 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd31 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4
xmd32 vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.2u l=40u ng=4

* pedestal reference, 8 copies of the pedestal unit at 5 uA
* A low-voltage cascode holds their drain at vdd - Vf, the level of `in` that the pedestal sees:
* its gate diode's source sits Vf below vdd across 40 kOhm at 5 uA.
xmpr1 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr2 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr3 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr4 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr5 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr6 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr7 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpr8 pdr   vbp_ped vdd vdd  sg13_lv_pmos w=5u l=16u
xmpc  vbp_ped vcg pdr  vdd  sg13_lv_pmos w=16u l=1u ng=8
xmn4  nb4   ibias vss   vss  sg13_lv_nmos w=8u l=2u ng=1
xmc4  vbp_ped vbnc nb4  vss  sg13_lv_nmos w=8u l=0.5u ng=1
xrpc  vdd   spc   vss   rppd w=1u l=192u
xmcg  vcg   vcg   spc   vdd  sg13_lv_pmos w=16u l=1u ng=8
xmn5  nb5   ibias vss   vss  sg13_lv_nmos w=8u l=2u ng=1
xmc5  vcg   vbnc  nb5   vss  sg13_lv_nmos w=8u l=0.5u ng=1

* dac reference line, 16 copies of the pedestal unit at 10 uA
* Its sink is a copy of the reference mirror's, so the DAC's LSB keeps its ratio to ibias.
xmpq1  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq2  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq3  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq4  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq5  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq6  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq7  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq8  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq9  pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq10 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq11 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq12 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq13 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq14 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq15 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpq16 pdq   vbp_dr  vdd vdd  sg13_lv_pmos w=5u l=16u
xmpqc vbp_dr vcg pdq  vdd  sg13_lv_pmos w=32u l=1u ng=16
xmn6  nb6   ibias vss   vss  sg13_lv_nmos w=16u l=2u ng=2
xmc6  vbp_dr vbnc nb6  vss  sg13_lv_nmos w=16u l=0.5u ng=2
.ends bias
