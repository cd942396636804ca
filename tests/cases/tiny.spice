* tiny: the test cell of layout/extracted.py, drawn by tests/cases/tiny_layout.py

.subckt tiny pdrain pgate psource w ndrain ngate nsource ra rb ctop cbot vss
xmp pdrain pgate psource w sg13_lv_pmos w=4u l=0.3u ng=4
xmn ndrain ngate nsource vss sg13_lv_nmos w=2u l=0.5u ng=2
xr ra rb vss rppd w=1u l=5u
xc ctop cbot cap_cmim w=5u l=5u
.ends tiny
