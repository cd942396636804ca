* poplar-sense bias: cascoded mirror of ibias, replica bias for vbp, filtered bias lines
* Hand-written. Every current is a ratio of the 10 uA that flows into ibias.

.subckt bias vdd vss ibias rst_n vbp vbn vbnc vbp_r vbnc_r vbp_ped vbn_dac

* ---- nMOS reference: low-voltage cascode mirror ------------------------------------------
* Unit: 8u/2u finger. The reference is 2 fingers at 10 uA; its gate is the input node itself
* (wide-swing connection: the input current enters the cascode's drain), so vbn is filtered from ibias.
xmn0  nr0   ibias vss   vss  sg13_lv_nmos w=16u l=2u ng=2
xmc0  ibias vbnc  nr0   vss  sg13_lv_nmos w=16u l=0.5u ng=2
* Cascode gate: a long diode (2u/8u) at 5 uA sits about 0.2 V above the cascode's own Vgs, so
* the reference and load bottoms see Vds of about 0.15 to 0.2 V, as in the core.
xmbc  vbnc  vbnc  vss  vss  sg13_lv_nmos w=2u l=8u ng=1
* the replica's cascode gate has a diode of its own, and vbnc 10 pF to vss, because MC's
* gate-to-drain capacitance pulls vbnc with out and, through the reference's cascode, ibias too
xmbcr vbnc_r vbnc_r vss vss sg13_lv_nmos w=2u l=8u ng=1
xcbc  vbnc  vss  cap_cmim w=81.6u l=81.6u

* ---- pMOS mirror: sources for the diode-connected references ------------------------------
* One reference finger (5 uA) feeds a pMOS diode of 8 fingers of 2u/2u (0.625 uA a finger);
* copies of that finger source 5 uA into the cascode-gate diode and 1.25 uA into the DAC's
* reference. Every ratio is a count of equal fingers: narrow or short copies mirror badly.
* xmn1 has no cascode: vbnc comes from this branch, and a feed cascoded by vbnc could not start
* (a start-up run stayed at zero current for microseconds, see the design notes). Its Vds is
* about 0.5 V against the reference's 0.18 V; the 2 um length keeps the error to a few percent.
xmn1  vpm   ibias vss   vss  sg13_lv_nmos w=8u l=2u ng=1
xmp0  vpm   vpm   vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8
xmp1  vbnc  vpm   vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8
xmp2  vbnc_r vpm  vdd   vdd  sg13_lv_pmos w=16u l=2u ng=8

* ---- well level: vdd - Vf ------------------------------------------------------------------
* 10 uA (2 fingers) through 77 squares of rppd (20 kOhm): Vf = 0.2 V.
xrvf  vdd   wl    vss   rppd w=1u l=77u
xmn2  nw2   ibias vss  vss  sg13_lv_nmos w=16u l=2u ng=2
xmc2  wl    vbnc  nw2   vss  sg13_lv_nmos w=16u l=0.5u ng=2

* ---- replica bias for vbp: diode-connected 1:20 MA/MB stack ---------------------------------
* 4 fingers each of the core's MA (10u/0.13u) and MB (10u/0.3u), wells on wl, at the core's
* current density: 13 uA (sink 20.8u/2u, 1.3 x the reference). Its output vbp_r feeds the
* replica directly and the TIA through the filter below.
xmab  xab   vbp_r vdd  wl   sg13_lv_pmos w=40u l=0.13u ng=4
xmbb  vbp_r vbp_r xab wl  sg13_lv_pmos w=40u l=0.3u ng=4
xmn3  nb3   ibias vss  vss  sg13_lv_nmos w=20.8u l=2u ng=2
xmc3  vbp_r vbnc nb3  vss  sg13_lv_nmos w=20.8u l=0.5u ng=2

* ---- reset inverter (rst_n -> rst) ---------------------------------------------------------
xmpi  rst   rst_n vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xmni  rst   rst_n vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* ---- vbp filter: 1 MOhm rppd (3846 squares of 0.5 um) and 30 pF cap_cmim to vdd ------------
* 30 pF rather than the 10 pF that noise needs: MB's gate-to-drain capacitance pulls vbp with
* out, and with 10 pF that feedback through the gate halved the loop gain from 100 kHz up.
xrfp  vbp_r vbp  vss  rppd w=0.5u l=1923u
xcfp  vdd   vbp   cap_cmim w=141u l=141u
* Bypass: a transmission gate, on while rst_n is low. vbp sits near mid-supply (0.5 V at 1.0 V,
* -40 C), where each half sees only 0.5 V of drive: 10 um halves keep the bypass near 10 kOhm
* against the filter capacitor and the core's gates (2 um halves left vbp 0.1 V off after 3 us
* at slow with 10 pF).
xswp1 vbp_r rst_n vbp vdd sg13_lv_pmos w=10u l=0.13u
xswn1 vbp_r rst   vbp vss sg13_lv_nmos w=10u l=0.13u

* ---- vbn filter: the same, returned to vss --------------------------------------------------
xrfn  ibias vbn  vss  rppd w=0.5u l=1923u
xcfn  vbn   vss   cap_cmim w=81.6u l=81.6u
xswn2 ibias rst  vbn  vss  sg13_lv_nmos w=4u l=0.13u

* ---- DAC reference (the DAC cell's contract) -----------------------------------------------
* vbn_dac: 8 diode-connected copies of the DAC's unit sink (0.3u/40u, repeated instances) at
* 1.25 uA from two pMOS mirror fingers: I_LSB = 156 nA, 63 LSB = 9.8 uA.
xmpd  vbn_dac vpm vdd  vdd  sg13_lv_pmos w=4u l=2u ng=2
xmd1  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd2  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd3  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd4  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd5  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd6  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd7  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u
xmd8  vbn_dac vbn_dac vss vss sg13_lv_nmos w=0.3u l=40u

* ---- pedestal reference (the DAC cell's contract) ------------------------------------------
* vbp_ped: 8 copies of the pedestal unit (5u/16u) at 5 uA, one reference finger (0.625 uA each,
* so the pedestal's 4 units give 2.5 uA). Their drain is held at vdd - Vf like the pedestal's
* (which sits on `in`) by a low-voltage cascode: the cascode (8 fingers of 2u/1u) and its gate's
* diode (the same, at the same 5 uA) have equal Vsg, and the diode's source sits Vf below vdd
* across 40 kOhm of rppd at 5 uA, the same drop as the well level's. Both sinks are whole
* reference fingers: a narrow 1.25 uA sink gave 0.82 uA (see the design notes).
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
xrpc  vdd   spc   vss   rppd w=1u l=154u
xmcg  vcg   vcg   spc   vdd  sg13_lv_pmos w=16u l=1u ng=8
xmn5  nb5   ibias vss   vss  sg13_lv_nmos w=8u l=2u ng=1
xmc5  vcg   vbnc  nb5   vss  sg13_lv_nmos w=8u l=0.5u ng=1
.ends bias
