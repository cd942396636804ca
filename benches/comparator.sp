poplar-sense comparator: decision time, wrong decisions, kickback and supply current
*
* The comparator strobes at 10 MHz (clk high = evaluate). Each input is the TIA's output as the
* comparator sees it: a DC level through 10 kOhm, with 0.5 pF to vss. Three common modes (0.75,
* 0.95 and 1.15 V, clamped to vdd - 0.05), each with -1 mV then +1 mV (v(inp) - v(inn)) for four
* strobes apiece. en drops for two clock periods while the common mode moves, and stays low with
* the clock running at the end.
*
* Schedule (clk rises at 50 + 100k ns, falls at 100 + 100k ns):
*   0 - 200 ns     en high, 0.75 V, +1 mV: two strobes that set cmp to a known value
*   206 ns         -1 mV    strobes 250 .. 550    A-
*   606 ns         +1 mV    strobes 650 .. 950    A+
*   1010 ns        en low, common mode to 0.95 V, -1 mV; en high at 1210 ns
*                           strobes 1250 .. 1550  B-
*   1606 ns        +1 mV    strobes 1650 .. 1950  B+
*   2010 ns        en low, common mode to 1.15 V (clamped), -1 mV; en high at 2210 ns
*                           strobes 2250 .. 2550  C-
*   2606 ns        +1 mV    strobes 2650 .. 2950  C+
*   3010 ns        en low for good; the clock runs on to 3600 ns
*
* Figures:
*   t_dec_ns   worst delay from clk at vdd/2 (rising) to cmp at vdd/2, over the six trials that
*              change cmp (the first strobe of each of A-, A+, B-, B+, C-, C+)
*   wrong      wrong values of cmp at the falling clock edge, over all 26 strobes with en high
*   kick_mv    largest |v(inp) - DC| or |v(inn) - DC| while each level is settled (the 40 ns after
*              a level change are left out), en low included
*   idd_on_ua  supply current averaged over eight whole clock periods with en high (the largest
*              of the three common modes)
*   idd_off_ua supply current averaged over four clock periods with en low, clock running

.param cm1 = 0.75
.param cm2 = 0.95
.param cm3 = {min(1.15, vdd - 0.05)}
.param dv = 0.5m

Vdd vdd 0 {vdd}

* --- the comparator and its load: a logic input, 5 fF ---
Xdut vdd 0 inp inn clk en cmp comparator
Ccmp cmp 0 5f

* --- inputs: DC levels (sp, sn) through 10 kOhm, 0.5 pF to vss ---
Vsp sp 0 PWL(0 {cm1+dv}
+ 206n {cm1+dv} 207n {cm1-dv} 606n {cm1-dv} 607n {cm1+dv}
+ 1010n {cm1+dv} 1011n {cm2-dv} 1606n {cm2-dv} 1607n {cm2+dv}
+ 2010n {cm2+dv} 2011n {cm3-dv} 2606n {cm3-dv} 2607n {cm3+dv})
Vsn sn 0 PWL(0 {cm1-dv}
+ 206n {cm1-dv} 207n {cm1+dv} 606n {cm1+dv} 607n {cm1-dv}
+ 1010n {cm1-dv} 1011n {cm2+dv} 1606n {cm2+dv} 1607n {cm2-dv}
+ 2010n {cm2-dv} 2011n {cm3+dv} 2606n {cm3+dv} 2607n {cm3-dv})
Rsp sp inp 10k
Rsn sn inn 10k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

* --- clock (10 MHz, 1 ns edges) and en, each through 1 kOhm ---
Vclk clks 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clks clk 1k
Ven ens 0 PWL(0 {vdd} 1010n {vdd} 1011n 0 1210n 0 1211n {vdd}
+ 2010n {vdd} 2011n 0 2210n 0 2211n {vdd} 3010n {vdd} 3011n 0)
Ren ens en 1k

* --- measurement helpers (outside the comparator): kickback while the input levels are settled ---
Vwin win 0 PWL(0 0 245n 0 246n 1 604n 1 605n 0 646n 0 647n 1 1004n 1 1005n 0
+ 1245n 0 1246n 1 1604n 1 1605n 0 1646n 0 1647n 1 2004n 1 2005n 0
+ 2245n 0 2246n 1 2604n 1 2605n 0 2646n 0 2647n 1 3600n 1)
Bkick kick 0 V = v(win) * max(abs(v(inp) - v(sp)), abs(v(inn) - v(sn)))

.tran 0.05n 3600n
.save v(clk) v(cmp) v(inp) v(inn) v(sp) v(sn) v(kick) i(Vdd)

* --- decision time: the first strobe of each level changes cmp ---
.meas tran td_am trig v(clk) val='vdd/2' rise=1 td=240n  targ v(cmp) val='vdd/2' cross=1 td=240n
.meas tran td_ap trig v(clk) val='vdd/2' rise=1 td=640n  targ v(cmp) val='vdd/2' cross=1 td=640n
.meas tran td_bm trig v(clk) val='vdd/2' rise=1 td=1240n targ v(cmp) val='vdd/2' cross=1 td=1240n
.meas tran td_bp trig v(clk) val='vdd/2' rise=1 td=1640n targ v(cmp) val='vdd/2' cross=1 td=1640n
.meas tran td_cm trig v(clk) val='vdd/2' rise=1 td=2240n targ v(cmp) val='vdd/2' cross=1 td=2240n
.meas tran td_cp trig v(clk) val='vdd/2' rise=1 td=2640n targ v(cmp) val='vdd/2' cross=1 td=2640n
.meas tran t_dec_ns param='1e9 * max(max(max(td_am, td_ap), max(td_bm, td_bp)), max(td_cm, td_cp))'

* --- wrong decisions: cmp at each falling clock edge with en high ---
* expected 1 (+1 mV): prime 100, 200; A+ 700 .. 1000; B+ 1700 .. 2000; C+ 2700 .. 3000
* expected 0 (-1 mV): A- 300 .. 600; B- 1300 .. 1600; C- 2300 .. 2600
.meas tran s01 find v(cmp) at=100.5n
.meas tran s02 find v(cmp) at=200.5n
.meas tran s03 find v(cmp) at=300.5n
.meas tran s04 find v(cmp) at=400.5n
.meas tran s05 find v(cmp) at=500.5n
.meas tran s06 find v(cmp) at=600.5n
.meas tran s07 find v(cmp) at=700.5n
.meas tran s08 find v(cmp) at=800.5n
.meas tran s09 find v(cmp) at=900.5n
.meas tran s10 find v(cmp) at=1000.5n
.meas tran s11 find v(cmp) at=1300.5n
.meas tran s12 find v(cmp) at=1400.5n
.meas tran s13 find v(cmp) at=1500.5n
.meas tran s14 find v(cmp) at=1600.5n
.meas tran s15 find v(cmp) at=1700.5n
.meas tran s16 find v(cmp) at=1800.5n
.meas tran s17 find v(cmp) at=1900.5n
.meas tran s18 find v(cmp) at=2000.5n
.meas tran s19 find v(cmp) at=2300.5n
.meas tran s20 find v(cmp) at=2400.5n
.meas tran s21 find v(cmp) at=2500.5n
.meas tran s22 find v(cmp) at=2600.5n
.meas tran s23 find v(cmp) at=2700.5n
.meas tran s24 find v(cmp) at=2800.5n
.meas tran s25 find v(cmp) at=2900.5n
.meas tran s26 find v(cmp) at=3000.5n
.meas tran wrong_p param='(s01 < vdd/2 ? 1 : 0) + (s02 < vdd/2 ? 1 : 0)
+ + (s07 < vdd/2 ? 1 : 0) + (s08 < vdd/2 ? 1 : 0) + (s09 < vdd/2 ? 1 : 0) + (s10 < vdd/2 ? 1 : 0)
+ + (s15 < vdd/2 ? 1 : 0) + (s16 < vdd/2 ? 1 : 0) + (s17 < vdd/2 ? 1 : 0) + (s18 < vdd/2 ? 1 : 0)
+ + (s23 < vdd/2 ? 1 : 0) + (s24 < vdd/2 ? 1 : 0) + (s25 < vdd/2 ? 1 : 0) + (s26 < vdd/2 ? 1 : 0)'
.meas tran wrong_m param='(s03 > vdd/2 ? 1 : 0) + (s04 > vdd/2 ? 1 : 0) + (s05 > vdd/2 ? 1 : 0)
+ + (s06 > vdd/2 ? 1 : 0) + (s11 > vdd/2 ? 1 : 0) + (s12 > vdd/2 ? 1 : 0) + (s13 > vdd/2 ? 1 : 0)
+ + (s14 > vdd/2 ? 1 : 0) + (s19 > vdd/2 ? 1 : 0) + (s20 > vdd/2 ? 1 : 0) + (s21 > vdd/2 ? 1 : 0)
+ + (s22 > vdd/2 ? 1 : 0)'
.meas tran wrong param='wrong_p + wrong_m'

* --- kickback ---
.meas tran kick_v max v(kick) from=240n to=3600n
.meas tran kick_mv param='1e3 * kick_v'

* --- supply current: eight whole periods with en high at each common mode, four with en low ---
.meas tran i_a avg i(Vdd) from=205n to=1005n
.meas tran i_b avg i(Vdd) from=1205n to=2005n
.meas tran i_c avg i(Vdd) from=2205n to=3005n
.meas tran i_off avg i(Vdd) from=3105n to=3505n
.meas tran idd_on_ua param='-1e6 * min(min(i_a, i_b), i_c)'
.meas tran idd_off_ua param='-1e6 * i_off'

.end
