# poplar-sense: datasheet

poplar-sense is a self-calibrating photodiode transimpedance front end on IHP SG13G2 for the
optical-sensing port of a low-power microcontroller. It gives at least 80 dBOhm over 19.8 to
20.4 MHz at the typical, slow and fast corners (15.25 MHz at full scale at ss, 1.0 V, 85 C) from
one supply of 1.0 to 1.32 V, and at every power-up it nulls the photodiode's dark
current and its own offset against a replica, so that the output rests on the reference level.

The input stage is a body-driven composite cascode, the technique of "Performance Evaluation of
Gate-Driven and Body-Driven MOS-Based Transimpedance Amplifiers" (section 4.4). The photodiode
drives the n-wells of the input pMOS pair MA and MB, whose gates carry only bias. A rise of the
wells raises the pair's threshold, its current falls and `out` falls, and an rppd feedback resistor
Rf of 56 squares with a 24 fF cmim beside it closes the shunt loop. A 1:2 replica of the stage,
with its input open, gives the reference level `ref`. `out` is read against `ref`: the TIA and the
replica share one gate line and one load line, so the bias cell's noise is common to both and
cancels in `out - ref`. A 6-bit current DAC with a fixed opposing pedestal sinks or sources up to a
few microamperes at the input, a StrongARM comparator compares `out` with `ref`, and a
successive-approximation search sets the DAC's code from reset. A cascoded mirror of one 10 uA
reference current biases every block. The wells sit Vf (about 0.21 V) below vdd, held by a
diode-connected replica of the pair in the bias cell, whose node is the shared gate line (about
110 pF on it, so that MB's gate-to-drain overlap kicks it little and it recovers within 0.3 us).

## Signal interface

| signal | direction | supply domain | description |
|---|---|---|---|
| vdd | supply | | 1.0 to 1.32 V |
| vss | ground | | substrate |
| in | analog input | vdd | photodiode anode; photocurrent and dark current flow into `in`, which rests at vdd - Vf |
| out | analog output | vdd | rests on `ref` after calibration and falls by the transimpedance times the photocurrent |
| ref | analog output | vdd | the replica's output, the zero-signal level, with 20 pF to vdd inside; read `out` against it |
| ibias | bias input | vdd | 10 uA flowing into the pin, from a source that passes no current while vdd is below about 0.5 V, such as a pMOS mirror on vdd; the start-up figures assume such a mirror (Power-up and calibration) |
| clk | digital input | vdd | 10 MHz |
| rst_n | digital input | vdd | low holds the search at code 0, bypasses the load line's filter and holds out and ref at vdd; its rise starts calibration |
| done | digital output | vdd | high once the code is found and held |
| range | digital output | vdd | high with done when the search ends at code 0 or 63: the dark current lies beyond the DAC's range, or within one LSB of its end |

The code (code[5:0]), the comparator's decision (cmp) and the comparator's clock enable (en) are
internal. The comparator strobes only while the search runs, so no kickback reaches `out` in
operation.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.0 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| photodiode capacitance | 0.5 | 2 | 3 | pF |
| photocurrent, full scale | | | 30 | uA |
| net current the DAC sinks from in, code 0 to 63 (worst corners, after done) | -2.35 | | 9.67 | uA |
| load on out and on ref | | 0.5 | | pF |
| ibias | | 10 | | uA |
| clk | | 10 | | MHz |

## Power-up and calibration

rst_n must be held low while the supply comes up, and may rise 10 us after vdd reaches 90 % of its
value. While rst_n is low, a kit-MOS switch shorts the 1 MOhm resistor of the load line's filter,
and the clamp cell holds `out` and `ref` at vdd. The DAC's reference has no filter resistor and
needs no bypass. The gate line starts at vdd with the supply, so without the clamp the loads would
pull `out` down and Rf would pull the input wells 0.8 V below vdd. With it the wells follow `out`
through Rf.

The start-up figures assume ibias from a pMOS mirror on vdd: two sg13_lv_pmos of w = 8 um,
l = 2 um, ng = 2, one diode-connected with a 10 uA reference (scaled by min(1, vdd / 0.8 V)), the
other driving the pin. It passes nothing until vdd clears a pMOS threshold, so the loads stay off
until the clamp's switches conduct. With it the bias lines settle within 3.4 to 4.4 us of a 1 us
ramp over the corners, and from the supply's first rise through the search after rst_n's earliest
rise the wells stay within 0.26 V of vdd on 1 us ramps and within 0.23 V on 100 us ramps (the
rest level after the search is about 0.22 V); on a 100 us ramp the start-up alone, rst_n low,
leaves them within 0.07 V at typ, 0.05 V at slow and 0.22 V at fast (startup and powerup benches,
rows startup_forward_bias_mirror, powerup_forward_bias_mirror and startup_mirror, in the CI run
named under Electrical characteristics and the power-up record). A source that passes
current while vdd is below about 0.5 V turns the loads' mirrors on before any switch on the supply
conducts: from a current rising in proportion to vdd from 0 V to 10 uA, the wells stay within
0.19 V of vdd on a 1 us ramp with rst_n low, but on a 100 us ramp they fall to vss for about 5 us while vdd passes
0.40 to 0.50 V and reach 0.476 V below vdd at slow and 0.370 V at typ, against the project's
0.35 V (listed as open). Calibration before the earliest rst_n rise is not promised.

At the rise of rst_n `out` and `ref` fall from vdd to their rest levels, so the loops settle from
the reverse-biased side of the wells, and the search runs on the clock behind a two-flop
synchroniser, one bit at a time from the MSB. Every code change and decision falls on a falling
edge of clk, and the comparator strobes while clk is high. Bits 5 and 4 take two clocks (the code
steady a clock and a half before its strobe), bits 3 to 0 one clock (half a clock), since their
steps at `out` are at most 17 mV. done rises 10.5 clocks after rst_n (0.97 us in the chain at
every corner). The search ends on the code below the null, and half a DAC unit, dumped to vdd
while the comparator is enabled, joins at done, so that the error is centred on the null within
half an LSB. A dark current beyond the DAC's range ends at code 0 or 63 with done and range high.
The power-up bench ramps the supply in 1 us and in 100 us with rst_n at its earliest rise: with
either source of ibias, at every corner the search ends at the code of the whole-circuit run
(power-up record, doc/powerup.md).
A second calibration (rst_n low for 1 us with the supply up) ends at the same code as the first at
3 and 8 uA and every corner (recal bench).

The logic's clock passes two kit clock gates. After done it stops at the first, and while rst_n is
low it reaches only the reset synchroniser. The routed logic draws 24.7 uW while it searches and
0.21 uW after done (OpenSTA on the final database with the kit's typical Liberty, 1.2 V, printed by
the flow bench).

## Reading out against ref

`out` is read against `ref`. Both rest about 0.21 V below vdd (0.208 V at typ, 0.217 V at slow,
0.207 V at fast), and both follow the supply, the bias lines and temperature alike, because the
TIA and its replica share their gate and load lines. After calibration `out - ref` sits within the
calibration error of zero with the photodiode's dark current flowing, and a photocurrent I moves
it by -I times the transimpedance (-0.37 V for 30 uA at typ). `ref` carries 20 pF to vdd inside
and its replica settles at about 2 MHz, so it is a quiet reference level and not a copy of the
signal path's dynamics: a differential input between `out` and `ref` (an ADC's or a comparator's)
reads the signal. Read against `out` alone, the bias lines' noise no longer cancels (about twice
the input noise at 100 kHz) and the supply passes to the output almost as it is.

## Supply rejection

![supply rejection](supply.png)

Rejection of 1 V of AC on vdd by `out - ref`, at the calibrated code, from the supply bench
(extracted core, CI run). The photodiode's cathode is on vdd, as the product wires it. The rows
hold at least 30 dB from 1 kHz to 100 kHz and at least 12 dB at 10 MHz for 0.5, 2 and 3 pF.

| corner | 1 kHz to 100 kHz, worst (dB) | 10 MHz, 0.5 / 2 / 3 pF (dB) |
|---|---|---|
| typ | 51.0 | 27.1 / 32.0 / 23.6 |
| slow | 46.1 | 21.0 / 30.2 / 25.8 |
| fast | 52.5 | 30.7 / 27.0 / 22.5 |

At low frequency the DAC's current sets the rejection: its reference comes from cascoded pedestal
units and its on bits share one cascode on a ground-referenced gate line, so the current does not
follow vdd. The input stage is referred to vdd, so `in` follows the supply, and its wells' 0.4 pF
to vss would draw j w C v through Rf; a 0.54 pF cmim from vdd to the DAC cascode's source, with 10
kOhm in series, returns a like current into `in`.

Because `in` follows vdd, a photodiode whose cathode sits on vdd sees no supply signal across
itself. A cathode on any other node (a separate quiet supply, or vss through a reverse-biased
photodiode) sees the whole supply signal and injects j w Cpd v, which reaches `out - ref` through the
transimpedance: 126 uA per volt at 10 MHz for 2 pF, about 1.5 V per volt at `out - ref`. The supply
bench prints this case as well (dotted in the plot): at 10 MHz `out - ref` then passes the supply
with -3.7 to -7.7 dB of rejection at 2 and 3 pF, and 7 to 8 dB at 0.5 pF. No circuit inside the
chip can cancel it for every photodiode.

## Overload

A photocurrent beyond full scale drives `out` down until the clamp cell's nMOS, from `in` to
`out`, carries the excess: it conducts once `out` falls below a level set by a rppd drop below vdd
and a diode copy of its threshold (about 0.24 V at typ), so the load stays near saturation and the
wells stay near vdd. A 100 uA pulse of 1 us on 3 uA of dark current (tia_overload, extracted core,
CI run):

| corner | out's swing (V) | ref's largest shift (mV) | out 1 us after, from its level before (mV) | in above vdd (V) |
|---|---|---|---|---|
| typ | 0.69 | 2.13 | 0.48 | 0.040 |
| slow | 0.69 | 6.00 | 0.57 | 0.051 |
| fast | 0.64 | 1.55 | 0.46 | 0.021 |

`ref` moves because the overload still kicks the lines that the TIA and its replica share; the
shift is common to `out` and `ref` and recovers with them. At slow full scale leaves `out` about
90 mV above the load's floor, less than a threshold clamp needs, and `ref` moves 6.0 mV against the
project's 3 mV (listed as open). Without the clamp `ref` moved 14.5 mV at typ and the wells rose
0.18 V above vdd.

## Bring-up

On silicon the first checks follow the order a bench would take.

1. ibias: 10 uA flowing into the pin, from a source that can hold it within the supply and that
   passes no current while vdd is below about 0.5 V, such as a pMOS mirror on vdd; the start-up
   figures assume one (Power-up and calibration).
2. Reset levels: with rst_n low, `out` and `ref` sit at vdd and `in` within about 0.1 V of vdd.
3. Rest levels: after rst_n rises and done follows 0.97 us later, `in` and `ref` sit about 0.21 V
   below vdd and `out - ref` within a millivolt of zero with the dark current flowing. The supply
   current is then about 395 uA at typ, including the bench's 10 uA of ibias and 3 uA of dark
   current, plus the logic's 0.2 uA.
4. A pulse: a 30 uA step of photocurrent moves `out - ref` by about -0.37 V at typ (12.4 kOhm),
   and `out` returns to within 1 mV of its level 1 us after a 40 us pulse.

## Electrical characteristics

Every figure is from a simulation. "Extracted" is the CI run named below, with the core (TIA and
replica) as the project's netlist of its drawn layout and the DAC, comparator and bias cell as
schematics; "schematic" is the same bench with the core as its schematic (`make schematic`,
doc/schematic.md). The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.0 V, -40 C, passives wcs)
and fast (ff, 1.32 V, 85 C, passives bcs). Least and greatest are over those corners (and over
the mismatch samples or photodiode capacitances where a row has them); the margin is that of the
worst extracted value against the limit.

| parameter | limit | least | typ | greatest | margin |
|---|---|---|---|---|---|
| transimpedance at 100 kHz (dBOhm) | >= 80 | 80.81 | 81.75 | 82.69 | 0.81 dB |
| bandwidth, -3 dB (MHz) | >= 10 (20 stretch) | 19.76 | 19.76 | 20.36 | 98 % |
| bandwidth at full scale, 30 uA of light on the dark current (MHz) | | 19.31 | 19.31 | 20.47 | |
| TIA loop phase margin at fb, Cpd 0.5 to 3 pF (deg) | >= 45 | 62.0 | 67.4 (2 pF) | 71.5 | 17.0 deg |
| the same at full scale (deg) | >= 45 | 54.6 | 60.1 (2 pF) | 63.2 | 9.6 deg |
| whole loop's margin from 1 uA steps at 3 and 32 uA, Cpd 0.5 to 3 pF (deg) | >= 45 | 53.0 | 57.9 (2 pF) | 60.4 | 8.0 deg |
| replica loop phase margin (deg) | >= 45 | 61.3 | 63.5 | 64.2 | 16.3 deg |
| input noise of out - ref at 1 MHz (pA/rtHz) | <= 5 (3 stretch) | 2.94 | 3.42 | 3.80 | 24 % |
| input noise of out - ref, largest from 100 kHz to 10 MHz (pA/rtHz) | <= 5 | 4.09 | 4.58 | 4.94 | 1.3 % |
| input noise of out alone at 100 kHz (pA/rtHz) | | 8.73 | 9.76 | 10.68 | |
| out 1 us after a 40 us, 30 uA pulse, from its level before (mV) | <= 2.5 | 0.54 | 0.60 | 0.63 | 1.87 mV |
| forward bias of any body-driven junction, full scale (V) | <= 0.35 | 0.248 | 0.255 | 0.271 | 0.079 V |
| DAC net sink at code 0, after done (uA) | <= -2 | -2.58 | -2.41 | -2.35 | 0.35 uA |
| DAC net sink at code 63, after done (uA) | >= 6 | 9.67 | 10.09 | 10.87 | 3.67 uA |
| whole circuit, 30 uA step / 30 uA (kOhm) | >= 10 | 11.17 | 12.38 | 13.78 | 12 % |
| calibration error with 3 uA dark current, settled (mV) | <= 20 (3 project) | 0.12 | 0.12 | 0.54 | 2.46 mV |
| drift of out - ref from done to the settled point (mV) | <= 1 (project) | 0.07 | 0.09 | 0.11 | 0.89 mV |
| calibration error, 20 mismatch samples, slow, -40 and 85 C (mV) | <= 20 | 0.32 | | 3.22 | 16.8 mV |
| calibration time (us) | <= 2 | 0.97 | 0.97 | 0.97 | 1.03 us |
| supply current after calibration, 1.2 V, typ (uA) | <= 500 | | 395 + 0.2 | | 105 uA |
| start-up settling, 1 us ramp, ibias rising with vdd from 0 V (us) | <= 10 | 3.54 | 4.04 | 4.39 | 5.6 us |
| start-up settling, ibias from a pMOS mirror, 1 us ramp (us) | <= 10 | 3.38 | 3.95 | 4.42 | 5.58 us |
| the same, 100 us ramp: the ramp's last 10 us less its last millivolt (us) | <= 10 | 9.90 | 9.92 | 9.94 | 0.06 us |
| offset before calibration, settled at code 0 (mV, reported only) | | 61.3 | 66.4 | 73.3 | |
| shift of ref under a 30 uA pulse (mV) | <= 3 | 1.39 | 1.64 | 2.04 | 0.96 mV |
| vdd - in and vdd - in_r from the supply's rise, ibias from a pMOS mirror, 1 us ramps (V) | <= 0.35 | 0.222 | 0.224 | 0.251 | 0.099 V |
| the same, 100 us ramps (V) | <= 0.35 | 0.220 | 0.222 | 0.229 | 0.121 V |
| the same, ibias rising with vdd from 0 V, 1 us ramps (V) | <= 0.35 | 0.217 | 0.221 | 0.227 | 0.123 V |
| the same, 100 us ramps (V) | <= 0.35 | 0.221 | 0.370 | 0.476 | missed |
| rejection of vdd by out - ref, 1 kHz to 100 kHz, Cpd 0.5 to 3 pF (dB) | >= 30 | 44.5 | 47.8 (2 pF) | 50.3 | 14.5 dB |
| the same at 10 MHz (dB) | >= 12 | 21.2 | 30.7 (2 pF) | 31.4 | 9.2 dB |
| shift of ref under a 100 uA, 1 us overload (mV) | <= 3 | 1.63 | 2.23 | 6.11 | missed |
| out 1 us after that overload, from its level before (mV) | <= 2.5 | 0.25 | 0.28 | 0.41 | 2.09 mV |

The rows come from mixed decks: the core (TIA and replica) is the project's netlist of its drawn
layout and the DAC, comparator, bias and clamp cells are schematics. The two DAC rows are from the
dac bench, which holds the DAC and the bias cell alone, so they are schematic figures. The supply
current is the analog blocks' 395 uA at typ from the whole-circuit run (the clock and reset
buffers on a supply of their own; the bench's 3 uA of dark current and 10 uA of ibias flow through
the supply pin too) plus the logic's 0.2 uA after done (0.21 uW, OpenSTA at the kit's typical
Liberty, printed by the flow bench; while it searches, 0.97 us, the logic draws 24.7 uW). The
calibration rows are read in the operating point at the code found, with rst_n high, in the same
run as the search; the settling record (doc/settling.md) follows the same run for 60 us after
done and ends on that point. The forward-bias rows take the larger of the start-up bench (rst_n
low) and the power-up bench (the search after rst_n's earliest rise). The margin on the noise
band at fast is 1.3 %: the DAC's reference line has its own reference since its noise no longer
cancels in part against the pedestal's (design notes, Calibration). The bandwidth at full scale at
ss, 1.0 V, 85 C, a crossing outside the CI corners, is 15.25 MHz against 18.38 MHz at
rest (`signoff sim design/design.toml tia_ac --corner slow_hot` at 9102ea3, extracted core). The 20 MHz
stretch is missed by 0.24 MHz at typ.

Run: `.ci/run` on a clean clone of commit 0821372, 2026-12-25 (the README's results; the
circuit is that of 9102ea3, and every figure of the table above was compared with this run and
matches it). The
crossings (slow and hot, fast and cold, fast at 1.0 V, passives against transistors) in
doc/crossings.md were recorded at 43bf146, before the DAC's reference changed, and were not rerun.

### Transimpedance against frequency

![transimpedance](transimpedance.png)

|out / i_pd| at typ, slow and fast, extracted core, from tia_ac in the CI run.

### Input noise

![input noise](noise.png)

Input-referred noise current density of `out - ref` from .noise, 1 kHz to 30 MHz (tia_noise,
extracted core, CI run), with its rms over 10 kHz to 10 MHz in the legend; the band of the row is
shaded. ngspice's devices are silent in transient, so this is the noise of the circuit at rest with
the comparator idle. Read against `out` alone, the noise at 100 kHz is about twice as high (9.76
pA/rtHz at typ, 10.68 at fast, from the second .noise analysis of tia_noise in the same run), since
the bias lines' noise then no longer cancels.

### A full-scale pulse

![pulse](pulse.png)

A 30 uA pulse of 40 us on 3 uA of dark current (tia_pulse, extracted core, CI run): the whole run,
and `out` against its level before the pulse after its end, with the 2.5 mV row at 1 us.

### Calibration and a full-scale step

![calibration](calibration.png)

The whole circuit at typ (chain, extracted core, CI run): from its operating point with rst_n low
(`out` and `ref` held at vdd), rst_n rises at 1 us, the loops settle from above (`out` dips to
0.45 V for a few nanoseconds while the wells stay within their rest level of vdd), the search
settles `out` onto `ref` by 1.97 us, and a 30 uA photocurrent pulse follows from 3 to 3.5 us.

### DAC transfer

![dac](dac.png)

Net current sunk from `in` at every code with en low, as after done (dac_sweep, schematic,
doc/linearity.md). The LSB is 190.8 to 213.6 nA over the corners, the largest DNL 0.022 LSB and
INL 0.064 LSB.

### Drawn core

![core](core_layout.png)

TIA and replica, 278.0 x 65.1 um: the pMOS units in rows of eleven wells (six main units, the
replica's three among them, dummies at the ends) inside a ring of substrate ties with a tie in
every gap between wells, the nMOS loads below, Rf and Rf_r beside each other on the right with the
replica's capacitors above them. fb and fb_r run inside the cell to 2 um short of the out and ref
risers, and the top closes the gaps. The kit's DRC finds no error and LVS matches the schematic
(signoff/core.toml).

## Behavioural model

model/poplar.va (module poplar_model, compiled by OpenVAF for ngspice's OSDI) stands in for the
analog top with the same pins, less ibias and rst_n. It holds the architecture's two-node model of
the stage. At `in`, the photodiode (the bench's own capacitor) and the stage's own cin to vdd; at
`out`, ro and co (the 0.5 pF load is the bench's); rf and cf between them; and the body
transconductance gmb from `in` to `out`, lagging by tau (the node between MA and MB). In small
signal, with y_in = s (cin + cpd), y_f = 1/rf + s cf, y_out = 1/ro + s (co + cl) and
g = gmb / (1 + s tau),

    out / i_pd = -(g - y_f) / (y_in y_out + y_in y_f + y_out y_f + g y_f)

so the bandwidth follows the photodiode. `in` and `out` rest vf below vdd with no net input
current, and `ref` sits vrep below vdd. The stack sources ibranch less gmb times the wells' rise
and never sinks. The load sinks ibranch plus the output conductance, times a floor that takes its
current to zero at vss. The floor's own slope at rest is taken off the load's line, so the output
conductance at rest is 1/ro for any ibranch and vknee, and the small-signal response is that of
the two-node stage alone. With rest = vdd - vf,

    i_load = (ibranch + (v(out) - rest) g_line) (1 - exp(-v(out)/vknee)) / (1 - exp(-rest/vknee))
    g_line = 1/ro - ibranch exp(-rest/vknee) / (vknee (1 - exp(-rest/vknee)))

The overload clamp carries current from `in` to `out` once `out` falls below vdd - vclamp. It
turns on over a few clamp_width and then rises with the slope gclamp:

    i_clamp = gclamp w ln(1 + exp((vdd - vclamp - v(out)) / w)),    w = clamp_width

An input offset current ioffset adds to the net current into `in`. The noise is a white input
current inoise with a flicker corner icorner, and a white voltage noise enoise at the wells, whose
input-referred share g (y_in + y_f) / (g - y_f) is 1/rf in band and rises above the loop's
bandwidth with the capacitance at `in`. The DAC is a pedestal from vdd into `in` and ilsb times the
code out of it, each bit read through a smooth step of v(bk)/vdd, and cmp is a tanh of
v(out) - v(ref) over 0.2 mV.

Three terms were added for large signal and for `ref`. The stage's values (gmb, ro, cin, co, cf
and rf) are fitted again with 10 and 30 uA of light, and between those levels each follows a line
in the wells' rise (gmb, cin), in `out`'s fall (ro, co) or in `in - out` (cf, rf); currents and
charges are the integrals of these values, so they stay continuous. A high-passed conductance
gslow at `out`, recovering over tslow, stands for the bias lines that the overlaps at `out` kick
and that recover over a few hundred nanoseconds. `ref` is the replica's loop, rref and lref in
series beside cref to vdd, and carries the noise of the lines that the replica shares with the
stage (vcommon, with a corner and an exponent), which reaches `out` through a copy of the same
loop, so that it cancels in `out - ref` at low frequency as on transistors. isupply is the supply
current beside the stack, and cmp_offset the comparator's offset.

The model bench (`model`, model/fit.py) simulates the blocks at signoff's corner through the very
netlists of the run (the extracted core included). It fits the stage by least squares on the
complex responses with 1 and 2 pF photodiodes from 10 kHz to twice their bandwidths, and again at
10 and 30 uA of light; the noise of out - ref referred to the input from 1 kHz to 30 MHz less 0.15
decades around 100 kHz and 10 MHz, after taking off what the shared lines leave there; `ref`'s
output impedance and noise; the clamp and the floor on `out` over a DC sweep from 3 to 123 uA; the
levels from the operating points at three codes; the DAC by a line through eight codes; the
comparator's offset from a run of the comparator alone at ref's level; and isupply at the dark
current. Every least-squares fit stops the bench when it does not converge, and a row counts the
fitted values outside their physical ranges. The fitted model then runs in the same fixture, and
the search runs against it in d_cosim. The bandwidths at 0.5 and 3 pF, the noise at 100 kHz and
10 MHz, the 10 and 30 uA steps and the supply current were not fitted. From the CI run of 9102ea3
(extracted core):

| parameter | typ | slow | fast |
|---|---|---|---|
| gmb at rest / at 30 uA (mS) | 0.588 / 0.536 | 0.564 / 0.562 | 0.636 / 0.574 |
| ro at rest (kOhm) | 45.9 | 74.9 | 35.9 |
| rf (kOhm), cf (fF) | 14.39, 162 | 15.73, 165 | 13.04, 160 |
| cin, co (pF) | 1.58, 0.20 | 1.47, 0.12 | 1.74, 0.22 |
| tau (ns) | 0.20 | 0.19 | 0.18 |
| gslow (uS), tslow (ns) | 3.64, 409 | 3.09, 426 | 4.40, 381 |
| inoise (pA/rtHz), icorner (kHz), enoise (nV/rtHz) | 2.64, 150, 12.0 | 2.22, 187, 10.8 | 2.99, 127, 12.0 |
| rref (kOhm), lref (uH), cref (pF) | 2.56, 109, 21.4 | 2.44, 121, 23.5 | 2.44, 89, 19.3 |
| ibranch (uA), vknee (mV), isupply (uA) | 123, 43, 257 | 132, 33, 228 | 123, 50, 289 |
| vf, vrep (mV) | 207.9, 207.9 | 217.2, 217.1 | 206.7, 206.7 |
| ipedestal (uA), ilsb (nA), cmp_offset (mV) | 2.407, 198.4, 0.25 | 2.345, 190.8, -0.25 | 2.579, 213.6, 0.25 |
| bandwidth at 2 / 0.5 / 3 pF, model against transistors (error, %) | 0.007 / 0.003 / 0.003 | 0.073 / 0.047 / 0.104 | 0.083 / 0.030 / 0.122 |
| noise at 100 kHz, model / transistors (pA/rtHz) | 4.29 / 4.58 | 3.84 / 4.09 | 4.63 / 4.94 |
| noise at 10 MHz, model / transistors (pA/rtHz) | 4.31 / 4.32 | 3.68 / 3.70 | 4.71 / 4.68 |
| overshoot of a 10 uA step, model / transistors (%) | 8.77 / 9.24 | 9.87 / 10.38 | 8.17 / 8.79 |
| overshoot of a 30 uA step, model / transistors (%) | 9.56 / 10.32 | 10.75 / 11.88 | 9.25 / 9.97 |
| 1 % settling of a 30 uA step, model / transistors (ns) | 88.4 / 90.8 | 88.4 / 90.9 | 83.5 / 85.3 |
| supply current at the dark current, error (%) | 0.11 | 0.27 | 0.27 |
| ref's corner, model / transistors (MHz) | 5.24 / 4.99 | 4.98 / 4.77 | 6.07 / 5.76 |
| calibrations failed, of 9 | 0 | 0 | 0 |

The rows hold each fit's residual (stage 0.02 to 0.03 %, levels 0.10 to 0.37 %, noise 7.4 to 7.8 %,
clip 1.1 to 1.3 mV, DAC 0.02 to 0.04 LSB, ref's impedance 2.6 to 2.7 %, shared noise 9.3 to
11.2 %), the overshoot within 2 percentage points and the 1 % settling within 15 % at 10 and 30
uA, and the supply current within 10 %. The fitted ro at 30 uA sits at the top of its range (1
MOhm) at every corner, where the response no longer depends on it. The model's `in` is not fitted
in overload and follows the transistors' within 11 to 29 mV rms over the DC sweep. The comparator's
offset is resolved to 0.25 mV, the step of its bench's ramp. ref's noise at 1 MHz is 13 % above the
transistors', since it does not follow one power law.

The search runs against the model just fitted in the project row search_model_failures: nine
calibrations from 4 uA below the DAC's range to 12 uA, each ending with done high and its code
within one LSB of the code at which the DAC meets the dark current in the model. The model's DAC
has no half unit, so it ends on the code below the null. `make calibration` records the same over
a sweep of 40 nA steps (doc/calibration.md); that record was written at 0c526c8, with the model
of that commit, and was not rerun.

## The calibration logic

rtl/sar.sv goes through the kit's stock OpenROAD flow (`make flow`, flow/): 126 cells (1878 um2)
on a 140 x 140 um die, with no violation left after detailed routing. With a 100 ns clock and a
5 % derate the worst slack is 0.130 ns (hold, at the fast corner); the worst setup slack is 19.65
ns. The kit's slow Liberty is at 1.08 V and 125 C, and there is none at 1.0 V: at the slow corner
the longest register-to-register path is about 1.1 ns against a 50 ns half period, so the missing
0.08 V of supply cannot matter at 10 MHz.

The clock passes two of the kit's latch-based clock gates (sg13g2_lgcp_1, instantiated, since the
platform lists it as don't-use). The first passes the clock while done is low and feeds the reset
synchroniser and the second; the second passes it while the search runs, and while en is high so
that en falls at its usual edge. The flow builds its clock tree behind the second gate only. At
the kit's typical Liberty (1.20 V, 25 C, the only typical corner the kit has) OpenSTA on the routed
logic with its extraction gives:

| state | power (uW) |
|---|---|
| searching, 10 MHz | 24.7 |
| after done, clk still running at the pin | 0.21 |
| rst_n low, clk running (the synchroniser clocked) | 1.9 |

The first two are printed by the flow bench (logic_power_uw, logic_idle_uw); the third is from a
hand run of the same script on the logic before its one-clock trials, not rerun, and must be
stopped by the power-down mode, which is not built yet.

The search's outputs are the code, done and range. range rises with done when the search ends at
code 0 or 63; it cannot tell a null within the last LSB of an end from one beyond it, so a dark
current within one LSB of either end raises it too. The range bench runs a calibration at -3, 3
and 12 uA at every corner and checks the flag (high, low, high).
