poplar-sense comparator: decisions at 1 mV, decision time, kickback, input capacitance, supply current
* each input is a level through 10 kOhm with 0.5 pF, at three common modes; a level changes 1 ns
* after a rising clock edge, so the strobe at that edge answers the old level and is not taken

.param cm1 = {vdd - 0.45}
.param cm2 = {vdd - 0.25}
.param cm3 = {vdd - 0.05}
* half of each differential level
.param s = 0.5m
.param b = 30m

Vdd vdd 0 {vdd}

* the comparator and its load: the search logic's register input and its wire, 10 fF
Xdut vdd 0 inp inn clk en cmp comparator
Ccmp cmp 0 10f

* inputs: levels (sp, sn) through 10 kOhm, 0.5 pF to vss; an AC drive on sp for cin_ff
Vsp sp 0 PWL(0 {cm1+s}
+ 251n {cm1+s} 252n {cm1-s} 451n {cm1-s} 452n {cm1+b} 651n {cm1+b} 652n {cm1-s}
+ 851n {cm1-s} 852n {cm1-b} 1051n {cm1-b} 1052n {cm1+s} 1210n {cm1+s} 1211n {cm2+s}
+ 1651n {cm2+s} 1652n {cm2-s} 1851n {cm2-s} 1852n {cm2+b} 2051n {cm2+b} 2052n {cm2-s}
+ 2251n {cm2-s} 2252n {cm2-b} 2451n {cm2-b} 2452n {cm2+s} 2610n {cm2+s} 2611n {cm3+s}
+ 3051n {cm3+s} 3052n {cm3-s} 3251n {cm3-s} 3252n {cm3+b} 3451n {cm3+b} 3452n {cm3-s}
+ 3651n {cm3-s} 3652n {cm3-b} 3851n {cm3-b} 3852n {cm3+s}) AC 1
Vsn sn 0 PWL(0 {cm1-s}
+ 251n {cm1-s} 252n {cm1+s} 451n {cm1+s} 452n {cm1-b} 651n {cm1-b} 652n {cm1+s}
+ 851n {cm1+s} 852n {cm1+b} 1051n {cm1+b} 1052n {cm1-s} 1210n {cm1-s} 1211n {cm2-s}
+ 1651n {cm2-s} 1652n {cm2+s} 1851n {cm2+s} 1852n {cm2-b} 2051n {cm2-b} 2052n {cm2+s}
+ 2251n {cm2+s} 2252n {cm2+b} 2451n {cm2+b} 2452n {cm2-s} 2610n {cm2-s} 2611n {cm3-s}
+ 3051n {cm3-s} 3052n {cm3+s} 3251n {cm3+s} 3252n {cm3-b} 3451n {cm3-b} 3452n {cm3+s}
+ 3651n {cm3+s} 3652n {cm3+b} 3851n {cm3+b} 3852n {cm3-s})
Rsp sp inp 10k
Rsn sn inn 10k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

* clock (10 MHz, 1 ns edges) and en, each through a logic output's resistance and a wire
Vclk clks 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clks clk 2k
Cclk clk 0 5f
Ven ens 0 PWL(0 {vdd} 1205n {vdd} 1206n 0 1405n 0 1406n {vdd}
+ 2605n {vdd} 2606n 0 2805n 0 2806n {vdd} 4005n {vdd} 4006n 0)
Ren ens en 2k
Cen en 0 5f

* measurement helpers (outside the comparator)
* win is 1 while the level has stood since the strobe before (from 5 ns before each taken strobe
* to the next level change) and in the en-low stretches once the common-mode step has settled
Vwin win 0 PWL(0 0
+ 145n 0 146n 1 249n 1 250n 0 345n 0 346n 1 449n 1 450n 0 545n 0 546n 1 649n 1 650n 0
+ 745n 0 746n 1 849n 1 850n 0 945n 0 946n 1 1049n 1 1050n 0 1145n 0 1146n 1 1209n 1 1210n 0
+ 1310n 0 1311n 1 1400n 1 1401n 0
+ 1545n 0 1546n 1 1649n 1 1650n 0 1745n 0 1746n 1 1849n 1 1850n 0 1945n 0 1946n 1 2049n 1 2050n 0
+ 2145n 0 2146n 1 2249n 1 2250n 0 2345n 0 2346n 1 2449n 1 2450n 0 2545n 0 2546n 1 2609n 1 2610n 0
+ 2710n 0 2711n 1 2800n 1 2801n 0
+ 2945n 0 2946n 1 3049n 1 3050n 0 3145n 0 3146n 1 3249n 1 3250n 0 3345n 0 3346n 1 3449n 1 3450n 0
+ 3545n 0 3546n 1 3649n 1 3650n 0 3745n 0 3746n 1 3849n 1 3850n 0 3945n 0 3946n 1 4600n 1)
Bkick kick 0 V = v(win) * max(abs(v(inp) - v(sp)), abs(v(inn) - v(sn)))
Berr  err  0 V = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(cmp) v(inp) v(inn) v(sp) v(sn) v(kick) v(err) i(vdd) i(vsp)
tran 0.05n 4600n
let vh = v(vdd)[0] / 2
let bad = 0

* decisions: cmp at the falling clock edge after each taken strobe
let nwrong = 0
foreach tf 200n 600n 1200n 1600n 2000n 2600n 3000n 3400n 4000n
  let sv = -10
  meas tran sv find v(cmp) at=$tf > /dev/null
  if sv < -5
    let bad = bad + 1
  else
    if sv < vh
      let nwrong = nwrong + 1
      echo "wrong decision: cmp low at $tf, expected high"
    end
  end
end
foreach tf 400n 800n 1000n 1800n 2200n 2400n 3200n 3600n 3800n
  let sv = -10
  meas tran sv find v(cmp) at=$tf > /dev/null
  if sv < -5
    let bad = bad + 1
  else
    if sv > vh
      let nwrong = nwrong + 1
      echo "wrong decision: cmp high at $tf, expected low"
    end
  end
end
* en low: cmp holds the high value of the last decision (L5, +1 mV)
let hf = 0
foreach tf 1200n 2600n 4000n
  let ta = $tf + 5e-9
  let tb = $tf + 200e-9
  let hv = -10
  meas tran hv min v(cmp) from=$&ta to=$&tb > /dev/null
  if hv < -5
    let bad = bad + 1
  else
    if hv < vh
      let nwrong = nwrong + 1
      echo "cmp did not hold while en was low after $tf"
    end
  end
end

* decision time: 1 mV trials that change cmp; measured where cmp did change
let tdmax = 0
let ntd = 0
foreach ts 350n 750n 1750n 2150n 3150n 3550n
  let ta = $ts - 10e-9
  let tb = $ts - 45e-9
  let tc = $ts + 50e-9
  let sb = -10
  let sa = -10
  meas tran sb find v(cmp) at=$&tb > /dev/null
  meas tran sa find v(cmp) at=$&tc > /dev/null
  if (sb > vh) & (sa < vh) & (sa > -5)
    let tdec = -1
    meas tran tdec trig v(clk) val=$&vh rise=1 td=$&ta targ v(cmp) val=$&vh fall=1 td=$&ta > /dev/null
    if tdec > 0
      let ntd = ntd + 1
      if tdec > tdmax
        let tdmax = tdec
      end
    end
  end
end
foreach ts 1150n 2550n 3950n
  let ta = $ts - 10e-9
  let tb = $ts - 45e-9
  let tc = $ts + 50e-9
  let sb = -10
  let sa = -10
  meas tran sb find v(cmp) at=$&tb > /dev/null
  meas tran sa find v(cmp) at=$&tc > /dev/null
  if (sb < vh) & (sb > -5) & (sa > vh)
    let tdec = -1
    meas tran tdec trig v(clk) val=$&vh rise=1 td=$&ta targ v(cmp) val=$&vh rise=1 td=$&ta > /dev/null
    if tdec > 0
      let ntd = ntd + 1
      if tdec > tdmax
        let tdmax = tdec
      end
    end
  end
end

* differential input error at the taken strobes (clk at mid-swing, before the switches open)
let errmax = 0
foreach ts 150.5n 350.5n 550.5n 750.5n 950.5n 1150.5n 1550.5n 1750.5n 1950.5n 2150.5n 2350.5n 2550.5n 2950.5n 3150.5n 3350.5n 3550.5n 3750.5n 3950.5n
  let ev = -1
  meas tran ev find v(err) at=$ts > /dev/null
  if ev < 0
    let bad = bad + 1
  else
    if ev > errmax
      let errmax = ev
    end
  end
end

* kickback, supply current
let kv = -1
meas tran kv max v(kick) from=140n to=4600n > /dev/null
let ia = 1
let ib = 1
let ic = 1
let ioff = 1
meas tran ia avg i(vdd) from=205n to=1205n > /dev/null
meas tran ib avg i(vdd) from=1605n to=2605n > /dev/null
meas tran ic avg i(vdd) from=3005n to=4005n > /dev/null
meas tran ioff avg i(vdd) from=4100n to=4600n > /dev/null

* input capacitance with en low: the charge that sp sends into inp across the common-mode steps
* of the en-low stretches, less Cinp's share
let cinoff = -1
let noff = 0
foreach ta 1209n 2609n
  let tb = $ta + 190e-9
  let qs = 1
  let va = -1
  let vb = -1
  meas tran qs integ i(vsp) from=$ta to=$&tb > /dev/null
  meas tran va find v(inp) at=$ta > /dev/null
  meas tran vb find v(inp) at=$&tb > /dev/null
  if (qs < 0) & (va > 0) & (vb > va + 0.1)
    let noff = noff + 1
    let cs = -qs / (vb - va) - 0.5e-12
    if cs > cinoff
      let cinoff = cs
    end
  end
end

* figures of the transient (a measurement that failed prints no figure)
if bad = 0
  echo "wrong = $&nwrong"
  let errmv = 1e3 * errmax
  echo "err_mv = $&errmv"
else
  echo "error: $&bad cmp or input samples not measured; wrong and err_mv not printed"
end
if ntd = 9
  let tdns = 1e9 * tdmax
  echo "t_dec_ns = $&tdns"
else
  echo "error: decision time measured in $&ntd of 9 trials; t_dec_ns not printed"
end
if kv >= 0
  let kmv = 1e3 * kv
  echo "kick_mv = $&kmv"
end
if (ia < 0.5) & (ib < 0.5) & (ic < 0.5)
  let ion = -1e6 * ia
  if -1e6 * ib > ion
    let ion = -1e6 * ib
  end
  if -1e6 * ic > ion
    let ion = -1e6 * ic
  end
  echo "idd_ua = $&ion"
end
if noff = 2
  let cinoffff = 1e15 * cinoff
  echo "cin_off_ff = $&cinoffff"
else
  echo "error: en-low charge measured at $&noff of 2 steps; cin_off_ff not printed"
end
if ioff < 0.5
  let ioffua = -1e6 * ioff
  echo "idd_idle_ua = $&ioffua"
end
* input capacitance at the operating point: sp drives 10 kOhm into Cinp + the input
ac lin 1 1meg 1meg
let zin = v(sp) / (0 - i(vsp))
let cin = 1 / (2 * pi * 1e6 * abs(imag(zin))) - 0.5e-12
let cinff = 1e15 * cin
echo "cin_ff = $&cinff"
.endc

.end
