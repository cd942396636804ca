* ibias during a supply ramp, from one of two sources on the same supply (ibias_src selects):
* 0: a current rising in proportion to vdd, from 0 at 0 V to 10 uA at the ramp's end, that can't
*    drive the pin above vdd, as an ideal source with 10 MOhm beside it would. It passes 4 to 5 uA
*    while vdd passes 0.40 to 0.50 V, below any pMOS threshold.
* 1: a pMOS mirror on vdd, as a reference made on the chip would be: a diode-connected
*    sg13_lv_pmos takes 10 uA (scaled by min(1, vdd / 0.8 V)) and its twin drives the pin, so
*    ibias stays off until vdd clears a pMOS threshold.
.if (ibias_src == 1)
xmib0 ibg   ibg vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmib1 ibias ibg vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* the reference current has a sink's compliance: it fades as ibg nears vss
bibr  ibg 0 i = 10u * min(1, v(vdd) / 0.8) * (1 - exp(-max(v(ibg), 0) / 25m))
.else
vibs  ibs 0 pwl(0 0 {tramp} 10u)
bib   vdd ibias i = v(ibs) * (1 - exp(-max(v(vdd) - v(ibias), 0) / 25m))
rib   ibias 0 10meg
.endif
