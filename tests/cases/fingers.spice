* fingers, extracted by Magic
.subckt fingers pdrain pgate psource w ndrain ngate nsource ra rb vss
X0 psource pgate pdrain w sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X1 pdrain pgate psource w sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X2 ndrain ngate nsource vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X3 psource pgate pdrain w sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0
X4 nsource ngate ndrain vss sg13_lv_nmos ad=0.42p pd=3.1u as=0.25p ps=1.6u w=1u l=0.5u pre_layout=0
X5 pdrain pgate psource w sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.3u pre_layout=0
X6 pdrain pgate psource w sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X7 ra rb vss rppd l=5u w=1u b=0
X8 nsource ngate vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.2u w=2u l=2u ng=2 pre_layout=0
X9 vss ngate nsource vss sg13_lv_nmos ad=0.5p pd=2.8u as=0.3p ps=1.8u w=2u l=2u ng=2 pre_layout=0
Cw0 pdrain vss 1.5e-16
Cw1 pgate w
+ 2.5e-16
Rfloat0 net_1 0 1e15
.ends fingers
