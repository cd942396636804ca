# poplar-sense: design notes

Each design failure met, with its cause and its fix. Figures come
from schematic simulations (`signoff sim signoff/poplar.toml BENCH --corner C --samples 0`), unless
a note says otherwise.

## Core (TIA and replica)

**Well-to-substrate diode with its pins reversed.** A first core used the kit's `ddnwpsub` diode
for each input well's junction to the substrate, written anode-first; its pin order is (n-well,
substrate), so the diode was forward-biased from the substrate and the operating point was wrong.
Fix: the order was corrected, and then the device was replaced (next note).

**`ddnwpsub` not accepted by signoff.** signoff's cell check takes the kit's MOS, resistors and
capacitors but not the `ddnwpsub` diode, so a core that used it could not be simulated under
signoff. Fix: each well's junction is an estimated capacitance at zero bias (`cdwa`, `cdwb`,
`cdwar`, `cdwbr`, from the kit's n-well/substrate area and perimeter figures), an upper bound on its
capacitance; its leakage (pA) is left out of the schematic. The extracted layout is to replace it.

**Long-channel stack: several picofarads on the input.** A first stack with long channels (for
output resistance) put about 5 pF of gate-to-body and junction capacitance on `in`, on top of the
2 pF photodiode, and the bandwidth fell far below 10 MHz. Fix: MA at L = 0.13 um (source side, in
triode) and MB at L = 0.3 um; the body capacitance is now of the order of the photodiode's.

**Loop gain below the architecture's T >= 50.** The stack has only Vf (about 0.2 V) across it, and
MB's drain conductance at that headroom leaves T = gmb Rout near 7 (tia_loop prints t_dc_db =
16.8 dB at typ, 18.2 at slow, 16.2 at fast). The transimpedance still meets its row: Zt =
(Rf - 1/gmb) T/(1+T) with Rf = 15.1 kOhm typical (58 squares of rppd) in place of the
architecture's 13-14 kOhm gives 81.5 dBOhm at typ and 80.6 at fast (tia_ac). The margin at fast
is 0.6 dB; a longer MB or a higher Vf would raise T at the cost of input capacitance or headroom,
and was taken up before the core was drawn (next note).

**The loop gain held down by the gate line (margins for extraction).** The first landing measured
a loop gain T of about 7 (tia_loop t_dc_db 16.6 at typ) and a bandwidth of 11.4 MHz. A longer MB
(L = 0.5 um) raised T by only 0.3 dB, so MB's own output resistance was not the limit. The
output resistance at `out`, with `in` held by a 1 F capacitor in a copy of the tia_ac deck, was
6.5 kOhm at 1 kHz but 3.5 kOhm from 100 kHz up, and it stayed at 6.7 kOhm at every frequency
once vbp alone was held as well. MB's gate-to-drain capacitance (about 0.24 pF over 800 um)
pulls vbp with `out` against the filter's 10 pF, and the pair's gate transconductance turns that
into a conductance at `out` comparable to the stack's own. Fix: 30 pF on vbp (141 um square of
cap_cmim; 60 pF gave only 1 MHz more), and no Cf beyond MB's drain-to-well junction, since the
phase margin was 91 to 97 degrees. Rf is 60 squares. tia_ac on the schematic: 17.4 MHz and
82.2 dBOhm at typ, at least 16.5 MHz and 81.0 dBOhm at the corners and crossings; tia_loop 69 to
84 degrees. The replica keeps its 6 x 6 um Cf_r: without it the replica's margin fell to 46
degrees at slow.

**The reference pulled through shared bias lines.** Giving the replica the unfiltered replica bias
(vbp_r) cut the reference's shift under a 30 uA pulse only from 29 to 14 mV at typ. A run with
every bias line saved showed the rest: vbnc, the load cascodes' gate, moved 41 mV with `out`
(MC's gate-to-drain capacitance against a 5 uA diode), and the shared vbn moved 0.5 mV. Fix:
the replica's cascode gate vbnc_r comes from a diode of its own, its load's gate sits on the
reference node (ibias) rather than on the TIA's filtered vbn, and vbnc has 10 pF to vss, because
with 2.4 pF the slow corner still moved ibias (through the reference's own cascode on vbnc) enough
to shift `ref` by 6.1 mV. chain: 0.70 mV at typ and 1.98 mV at slow.

**The load's headroom at full scale, slow and hot.** tia_fwd at ss, 1.0 V, 85 C puts `out` at
0.32 V at full scale, and the load's cascode leaves saturation (tia_op: -110 mV of margin). A
wider cascode-gate diode (2u/2u for 2u/8u) lowers vbnc, but the well-level branch's cascode sits
on vbnc too, so the well level moved: the rest forward bias rose from 0.202 to 0.221 V at typ and
the cancelling code fell from 27 to 22. Left as it was: the transimpedance over the last 2 uA of
the range is 14.7 kOhm there, against 15.5 kOhm over the whole range, and two project rows hold it.

## Gate and load lines

Figures in this section are from `signoff sim signoff/poplar.toml BENCH --samples 0`, on the
extracted core unless a note says schematic.

**The figures that judge the gate lines, before the change.** On 009b850's circuit the new benches
gave (typ / slow / fast): noise of out - ref 7.05 / 6.76 / 7.54 pA/rtHz at 1 MHz and at most 18.7 /
18.8 / 19.5 from 100 kHz to 10 MHz (43 to 45 at 10 kHz); out 6.96 / 8.51 / 5.40 mV from its level
1 us after a 40 us full-scale pulse; the whole loop's margin from 1 uA steps at least 56.2 / 56.3 /
56.8 degrees (at full scale, 0.5 pF); the loop broken at fb at full scale 59.7 / 58.9 / 60.7
degrees (0.5 pF).

**Noise of out - ref was the bias cell's.** Read against ref, the noise at 1 MHz was 7.0 pA/rtHz,
not the 2.0 that out alone gives. The five largest contributors were the replica bias stack (xmab,
xmbb), its current sink and the reference mirror (xmn3, xmn2, xmn0): the replica's pair sat on
vbp_r, the stack's own node, unfiltered, and its load on the bare ibias node, while the TIA had
filtered lines. Fix: one gate line and one load line for both, so that the bias cell's noise is
common to out and ref. A first run gave 3.7 pA at 1 MHz and 8.3 at 10 MHz, and the pulse memory
fell to 0.5 mV, because the gate line now has the stack's 3 kOhm behind it instead of 1 MOhm.

**The replica's own noise.** What was left was the 1:4 replica's pair, load and Rf, twice the TIA's
own at ref (the replica's Rf_r is four times Rf, and a quarter-size pair has twice the noise
voltage). Fix: a 1:2 replica, paid for by running the TIA at 0.75 of its current (60 fingers in
place of 80), which left its bandwidth almost unchanged. MA's flicker then set the floor at 100 kHz
(5.1 pA at slow); MA at L = 0.2 um in place of 0.13 halved it (3.7 pA). MA at 0.3 um was worse
again at 10 MHz, its gate-to-body capacitance costing more than its lower channel conductance saves.

**A filter on ref that worked for another reason.** An RC (5 kOhm, 10 pF to vdd) on ref cut the
noise at 10 MHz from 8.3 to 4.4 pA (schematic) but raised it at 1 MHz, where the cancellation needs
ref to follow the replica. With the resistor shorted the noise at 10 MHz stayed low: it was the
capacitor, loading the replica's output and slowing its loop, that kept the replica's own noise off
ref. Fix: 20 pF of cmim from ref to vdd and no resistor; the replica's margin rose to 60 to 63
degrees.

**The shared gate line carried the TIA's pulse to ref.** With one gate line, MB's gate-to-drain
overlap kicks vbp with every swing of out, and ref follows vbp about six times over: a 30 uA pulse
moved ref by 7.0 / 9.0 / 5.8 mV with 30 pF on vbp. Tried: 96 pF of thin-oxide nMOS from vbp to vss
(the operating point moved at fast: each 500 um2 leaks 0.49 uA at 1.04 V and 85 C, 7.9 uA in all
against the 13 uA that sets vbp, and vf fell to 0.12 V); MB at half width (the kick fell, but MB's
flicker put 5.6 pA at 100 kHz at fast); the bias stack at three times its current (ref still moved
3.9 mV and the noise at 10 MHz rose, vbp being less filtered). Fix: 32 pMOS from vbp to vdd in
inversion (0.3 to 0.45 V across them, about 80 pF, 14 nA of leakage at fast), 20 pF on ref and
the wells' level wl bypassed to vdd (the stack's gate-to-body capacitance kicked it by 0.55 mV).
ref now moves 1.4 to 2.0 mV.

**Channel noise of the MOS capacitors.** The pMOS capacitors, first drawn at L = 10 um, added
0.33 pA/rtHz each at 10 MHz (1.85 pA in all at fast), the thermal noise of their inverted
channels' resistance. Fix: the same area at L = 2 um; the noise band at fast fell from 4.94 to
4.78 pA.

**The DAC reference's filter at start-up.** The DAC reference vbn_dac was filtered (1 MOhm, 15 pF)
to keep its mirror's noise off `in` (2.65 pA/rtHz at 100 kHz at code 28). An independent review
found its bypass, a lone nMOS, nearly off at slow with vbn_dac near mid-supply: `make powerup`'s
bench at slow with rst_n at its earliest rise ended at code 46 where the chain finds 30, 40 mV off
once the filter had settled (the record read the error too early to see it). The start-up bench,
once it watched vbn_dac, showed a second cause at every corner: 1.25 uA charging 15 pF settled in
20 us. Fix: a bypass of both halves (10 um each) and 5 uA into 32 diode copies in place of 1.25 uA
into 8, which keeps each copy's current and so the LSB; start-up is 4.9 / 5.7 / 5.1 us with
vbn_dac watched, and the power-up run ends at the chain's codes at every corner and crossing.

**The schematic's bandwidth reads high.** The drawn core's schematic holds kit devices only, so it
has no n-well junction capacitance; the extracted core adds 0.715 pF (22 wells). The core at 60
squares read 19.3 MHz at typ as a schematic and 17.8 MHz extracted.

**The stretch bandwidth.** Attempts on the extracted core (worst of typ / slow / fast): Rf 60
squares and a 6 um Cf, 18.70 MHz (the sign-off run of 992897e on the dev tree); Rf 56 squares,
19.40 MHz; a 4 um Cf, 19.39 MHz; both, 20.10 / 20.42 / 20.61 MHz, kept. The costs: 80.81 dBOhm at
fast (0.3 dB over transimpedance_kept), 53.0 degrees on the whole loop at slow with 0.5 pF (the
aim was 55), and the noise band 4.78 pA at fast. At the crossings (`make crossings`, 466402f) the
stretch is missed at ss, 1.0 V, 85 C (18.7 MHz) and at tt with bcs passives (19.6 MHz), the
transimpedance falls to 80.52 dBOhm at ss with bcs passives and the whole loop's margin to 51.8
degrees at ff with wcs passives; every row still holds there.

## Supply rejection

Figures in this section come from `signoff sim signoff/poplar.toml supply --corner C --samples 0` on
the extracted core, unless a note names a hand run. Hand runs are copies of the supply deck that
signoff wrote for typ with 2 pF, changed as the note says, on the same netlists. The rejection is
that of `out - ref` for 1 V on vdd, positive when rejected (rows: at least 30 dB from 1 kHz to 100
kHz, at least 12 dB at 10 MHz).

**The figures before the change.** With the cathode on vdd (typ / slow / fast, 2 pF): 33.3 / 28.7 /
37.1 dB from 1 kHz to 100 kHz and 9.0 / 8.1 / 9.9 dB at 10 MHz (3 pF: 8.8 / 8.0 / 9.9). The low band
was set by the DAC: at code 0 it read 56.8 dB.

**The bits held still in the benches.** The fixture drove the bits from the parameter vdd, so they
held still under AC on vdd, while the logic's outputs follow the supply. With the bits on the node
vdd the low band read 32.3 dB at typ and 27.6 dB at slow (hand runs). Fix: the fixture's bit sources
take v(vdd), which leaves every other bench's operating point as it was.

**The DAC's reference followed the supply.** A hand run with AC on vdd at 1 kHz showed vbn_dac
moving by 68 mV per volt at typ (81 at slow), and the DAC reference's pMOS current by 2.26 uA per
volt of about 6.2 uA. xmn1, the feed of the pMOS mirror, has no cascode (see Bias), and the
reference's own pMOS had vdd - 0.56 V across it. The steering switches, whose gates are the bits'
high level, added less: with the bits held still the change below gave 55.2 dB at typ and 54.9 dB at
slow, with the bits moving 47.1 and 43.4 dB (hand runs, eight reference units). Fix: the DAC
reference takes 10 pedestal units on vbp_ped, cascoded by vcg like the pedestal reference, and so
mirrors ibias through nMOS alone. Ten units give 6.25 uA and an LSB of 191 / 195 / 198 nA (dac),
close to the 193 nA that the calibration records and the model use. Eight units (5 uA, 156 nA) left
the filter settling in 8.3 us at slow in the start-up bench.

**The 10 MHz error.** At 10 MHz, `in` follows vdd, and the wells' capacitance to vss (about 0.4 pF)
draws j w C v through Rf: out moved by 1.32 and ref by 0.96, and out - ref by 0.36 at +11 degrees
(hand run). The well current leads vdd by 90 degrees and the transimpedance lags by about 80 at 10
MHz. An ideal current of j w 0.4 pF times v(vdd) into `in` gave 14.4 dB, and the same through a
first-order high-pass at 30 MHz gave 19.8 dB (hand runs): the correction must lead vdd by 60 to 90
degrees, and it must not load `in`.

**First attempt: the pedestal's gate held to vss.** The pedestal's gate was fed from vbp_ped through
8 kOhm with 10 pF to vss, so that the pedestal's Vsg follows vdd above about 2 MHz and its current
into `in` rises with the supply. Hand runs gave 1.1 dB at 10 MHz (0.1 to 0.8 dB with 4 to 16 kOhm
and 10 to 20 pF) and 21 to 27 dB in the low band. The pedestal's current is in phase with vdd, 90
degrees from what is needed, so it added to the error. Not kept.

**Second attempt: a cascode for each bit.** A cascode on vbnc between each bit's units and its
steering pair (1 um a unit, L = 0.5 um), with a cmim from vdd to each cascode's source in proportion
to the weight (10 and 20 fF a unit), returns a capacitor's current into `in` through the bits that
are on. Hand runs gave 15.6 and 16.8 dB at typ, but the current returned grows with the code, and
the units sat in their knee at slow (low band 36.3 to 42.4 dB against 43.4 dB without the cascodes).
Not kept.

**Third attempt: one cascode for every bit that is on.** The on switches steer into the source of a
single cascode whose drain is `in`, and 0.54 pF of cmim from vdd to that source returns a
capacitor's current whatever the code. With the cascode on vbnc (64 um) the runs gave at least 16.3
/ 17.1 / 17.7 dB at 10 MHz, and with 0.45 pF 14.0 to 20.7 dB for dark currents of 0 to 6 uA (codes
16 to 58, hand runs). The units' drains sat at 0.23 V at slow, where the DAC's INL reached 0.57 LSB
(dac_sweep, eight reference units), and the source floated at code 0, so the model bench's operating
point there needed gmin stepping and its log broke the fit's reading of it.

**What was kept.** The third attempt with a gate line of its own (vgc, one pedestal unit's 0.625 uA
in a 0.3u/30u diode, 0.78 to 0.84 V, 1 pF to vss), a 16 um cascode, a bleed of four units in series
that holds the source at code 0, and 10 kOhm of rppd in series with the 0.54 pF. The resistor makes
the returned current lag by 19 degrees at 10 MHz, which the hand runs had shown to help, and keeps
the cmim from loading `in` at the TIA's bandwidth (typ, hand runs: 19.99 MHz without the cmim, 19.87
with it alone, 19.90 with the resistor). The units' drains now sit at 0.49 / 0.37 / 0.61 V, and
dac_sweep gives at most 0.022 LSB of DNL and 0.064 LSB of INL (slow).

| figure (dB) | typ 0.5 / 2 / 3 pF | slow 0.5 / 2 / 3 pF | fast 0.5 / 2 / 3 pF |
|---|---|---|---|
| 1 kHz to 100 kHz, cathode on vdd | 52.0 / 51.5 / 51.1 | 46.1 / 46.1 / 46.1 | 53.5 / 53.0 / 52.7 |
| 10 MHz, cathode on vdd | 27.1 / 32.6 / 23.9 | 21.2 / 36.4 / 29.0 | 30.2 / 26.8 / 22.5 |
| 1 kHz to 100 kHz, cathode still | 53.9 / 37.8 / 33.8 | 46.1 / 36.9 / 33.0 | 54.8 / 38.5 / 34.6 |
| 10 MHz, cathode still | 8.0 / -3.7 / -6.7 | 7.0 / -4.7 / -7.8 | 8.4 / -2.8 / -5.8 |

With the cathode held still, the photodiode carries the supply across itself, and its own current j
w Cpd v through the transimpedance sets both figures. Nothing on the chip's side can cancel it for
every Cpd. `out` alone follows vdd within 0.1 dB at 1 kHz.

**Slow and hot.** At ss, 1.0 V, 85 C (`signoff sim design/design.toml supply --corner slow_hot`) the
rows' figures are 33.8 dB and at least 16.0 dB, against 29.3 and 7.3 dB before the change. The
pedestal reference's cascode (xmc4) has only 0.09 V there, since vbp_ped sits at 0.40 V, so its
sink's drain moves by 0.21 V per volt of vdd and vbp_ped with it. The pedestal and now the DAC
reference both follow. It is left as it is. At ff, 1.0 V, 85 C the figures are 46.8 and 19.5 dB.

**Costs.** The stretch bandwidth at typ fell from 20.10 to 19.90 MHz (tia_ac; slow 20.29, fast
20.39); the bias change alone gave 20.05 MHz and the cascode with its cmim the rest (hand runs).
Start-up takes 6.3 / 7.2 / 6.4 us in place of 4.9 / 5.7 / 5.1 us, because the DAC reference now
waits for the pedestal reference, which waits for vbnc. The code-0 sink is 50 nA smaller for the
bleed (-2.51 uA at typ). The noise band is 4.37 / 3.85 / 4.77 pA/rtHz (was 4.38 / 3.87 / 4.78) and
the noise at 10 MHz at fast rose from 4.60 to 4.71 pA/rtHz, the resistor's own noise through the
cmim.

The chain at typ ends at code 27 with 1.54 mV (was 28 and 0.36 mV) and draws 352.1 uA (was 351.1).
Rerun after the change at typ, slow and fast: supply, dac, dac_sweep, tia_ac, tia_noise,
replica_loop, tia_pulse, tia_fwd, startup, tia_loop, tia_loop_fs and tia_step, with every row met
but the stretch rows (the noise stretch was missed at typ and fast before); at typ only: chain,
model and search_model; powerup with a 1 us ramp at typ, slow and fast (codes 27 / 28 / 26, 1.58 /
1.22 / 1.46 mV) and with a 100 us ramp at slow (code 28, 2.02 mV). Not rerun: the mismatch rows and
the crossings other than the DAC's range and the supply bench.

## Layout of the core

**Pins past the end of their metal.** The first drawn core had four Pin.f_M3 errors in the kit's
DRC: a pin box ran 0.2 um past the end of a Metal3 riser that carries a single track. Fix: each
pin box is cut back to its metal.

**Coupling between the signal nets' tracks.** The extracted netlist of an early drawing held 34 fF
between `in` and `in_r` (their Metal2 tracks ran side by side across both rows), 28 fF between
`in` and vbp_r, and 26 fF between `out` and `ref`, which would move the reference at full scale.
Fix: the well taps leave downwards below the gate strap with a vdd track between `in` and `in_r`,
the gate tracks are ordered so that vbp (not vbp_r) runs beside `in`, and a vdd track parts `out`
from `ref`. Extracted: 2.4, 5.0 and 2.5 fF; `in` to `out` is 4.3 fF beside MB's 0.16 pF junction.

**Well series resistance.** The kit's documents on this machine give no n-well sheet resistance
(its Magic extraction file marks it TBD), so `python3 layout/wells.py` works it out from the drawn
wells at 1 and 3 kOhm per square: each unit well, tapped along both long sides, is 52 to 66 Ohm on
average at 1 kOhm per square (155 to 198 Ohm at 3), and eight of them in parallel put about 8 Ohm
(25 Ohm) in series with each of MA's and MB's bodies, against a 15.6 kOhm Rf. A hand run of
signoff's typ decks of tia_ac and tia_loop (2 pF) on the extracted core, with a resistor put
between `in` and each folded device's body and the wells' capacitance moved behind it, gave
17.44 MHz and 75.40 degrees with none, 17.45 MHz and 75.35 degrees with 25 Ohm, and 17.56 MHz
and 74.88 degrees with 250 Ohm (one side tapped at 3 kOhm per square). The well's resistance is
left out of the extracted netlist.

**Wells lost from the extracted netlist.** The first run of layout/extracted.py on the core found
the first well on `in` and then stopped: it took each well's label out of the set it shared with
every other well of that net, so the second well on `in` had none. Fix: the label is read, not
taken, and a test draws two wells on one labelled strap.

**Silent dummies in the noise post.** On the extracted core the noise post stopped with "a noise
density must be positive": the shorted dummy transistors make no noise at all. Fix: a device whose
output noise is zero over the whole sweep contributes zero; one that is zero at some frequencies
only is still an error (tests in tests/test_meas.py).

**Wells on bare substrate and loops closed outside the cell.** The MA wells' nearest p+ tie was
30 to 40 um away and the gaps between wells were bare. Fix: a ring of 1 um ptap to vss around
both pMOS rows and a tie in each of the 10 gaps a row, drawn by the script with one contact grid
(the kit's ptap1 cells clashed with it where ties cross: Cnt.b and M1.b). No point of a well is
now more than 6.4 um from a tie. A tie between the two pMOS rows was tried and taken out: it
added 4.2 fF on in_r and 4 fF on ref. fb and fb_r are drawn inside the core (Metal5 and Metal4)
to 2 um short of the out and ref risers, so that both stay ports for the loop benches and the
top closes the gap; in the extraction they carry 18.4 and 19.2 fF, and `in` gains 5.3 fF. The
cell is 278.0 x 65.1 um. Magic's extraction has no substrate resistance, so the ties change no
simulated figure beyond the wire capacitance.

## Bias

**Narrow mirror copies.** The pedestal reference was first fed by 1.25 uA and 2.5 uA sinks made as
single 2 um and 4 um wide copies of the 8 um reference finger. They gave 0.82 uA and 1.96 uA (the
narrow-width effect moves their threshold), and the pedestal came out at 1.68 uA, not 2.5 uA:
dac_low missed (-1.68 uA against at most -2), and the cancelling code fell from about 35 to 23.
Fix: every ratio is a count of whole reference fingers; the pedestal reference now runs 8 pedestal
units at one finger's 5 uA. dac typ: -2.56 uA at code 0.

**A cascoded feed that could not start.** The pMOS mirror that makes the cascode gate vbnc was fed
by an nMOS finger cascoded by vbnc itself. At the slow corner a start-up run left every bias
current at zero for about 3 us while ibias charged its pin to over 4 V, and the TIA's input then
crawled back from a forward bias of 0.75 V: startup slow was 25.8 us against 10. The same
zero-current state made the operating point fail at slow (gmin and source stepping failed, and
the transient operating point found the starved state: tia_ac slow printed Vf = 0.74 V). Fix: that
one feed (xmn1) has no cascode, so the loop can start. Its larger Vds raises the mirror's output
by about 20 % (the DAC's LSB came out at 197 nA typical in place of 162 nA); the DAC's range rows
keep their margins and one LSB is still 2.7 mV at `out`. startup slow is now 2.8 us.

**A weak bypass switch on vbp.** The transmission gate that shorts the 1 MOhm vbp filter resistor
while rst_n is low was 2 um a half. At 1.0 V and -40 C, vbp sits near mid-supply and each half has
only about 0.5 V of drive: vbp was still 0.1 V off after 3 us. Fix: 10 um halves.

## DAC

**Placeholder references.** The first tia_ac run used placeholder DAC references: the DAC's slope
was 0.8 mV a code and no code cancelled the dark current. Fix: the bias cell's real vbn_dac and
vbp_ped (above).

**Wide single-finger pMOS.** (From the DAC's first cut.) A wide single-finger pedestal device did
not scale with the finger count of its reference; the pedestal is built of repeated unit
instances, like its reference.

**Switching glitch.** (Seen in the DAC's first cut, not fixed.) A code change gives a glitch of
about 13 uA for about 1 ns at `in`, since the steering pairs have no break-before-make. It settles
well within the half clock before the strobe; calibration error in the chain is under 2 mV at
typ and slow.

## Comparator

**Input switches too weak at the slow corner.** The first comparator's 0.5 um pMOS input
switches, with their wells on vdd, measure about 266 kOhm at a 0.55 V input (ss, 1.0 V, -40 C):
at the lowest common mode the sampling capacitors did not follow a 60 mV step, and the slow run
gave 3-4 wrong decisions. Fix: 3 um switches, each in its own n-well tied to its input (about
18 kOhm), and 12 x 12 um sampling capacitors in place of 14 x 14 um.

**Kickback from the larger switches.** They raised the disturbance at the inputs to 3-5 mV. Fix:
half-size dummy switches on both sides, on a separately timed gate. The peak is now 1.5-2.1 mV
(kick_mv; 2.08 mV at fast, a spike shorter than a nanosecond), and the input error at the strobe
instant, which is what the search sees, is under 0.24 mV at every corner (comparator_input_error).

**Offset about twice its budget.** With the first sizing, a 12-sample mismatch run (a scratch
deck outside the project's benches, typ, input ramped in 0.4 mV steps) gave sigma near 5 mV, two
samples outside +-8 mV. Shifting one device's threshold at a time showed that the cross-coupled
nMOS reached the input almost 1:1: the long, strongly driven input pair had almost no gain in the
integration phase. Fix: input pair 16/0.5 (8 um^2 a side), a low-current tail, cross-coupled nMOS
5/0.5. The same 12 seeds then gave sigma about 2.6 mV (under the 3 mV budget, on few samples).
Decision time at slow rose from 4.3 to 6.3 ns. The whole circuit's mismatch run (cal_error_mismatch,
20 samples at slow) includes the comparator's offset.

**Both inputs opened while en is low.** The comparator's switches stayed closed on out after
calibration, hanging its 0.22 pF sampling capacitor on out. Opening both switches while en is low
left the capacitors stale, and switching the one on ref back as en rose left ref 12 mV off at the
first strobe 50 ns later: the chain ended at code 32 where it finds 28 (8.75 mV). Fix: only the
switch on out follows en (6.6 fF on out while en is low, 252 fF before); the one on ref keeps its
ungated phase. Giving each side its own phase first raised the kickback from 1.68 to 2.40 mV, the
inherited drivers switching too early on half their load; they were resized for one side (1.55 mV).

## Clamps

**Wells released into forward bias.** (Hand-run decks and `signoff sim` on the extracted core.)
At power-up the gate line starts at vdd with the supply, so the pair is off while the loads pull
`out` and `ref` down, and Rf pulls the wells after them: vdd - in reached 0.82 V at slow, 0.74 V
at typ and 0.62 V at fast, above 0.35 V for 2 to 3 us. A first clamp, pMOS switches from vdd to
`in` and `in_r` while rst_n is low, held the wells within 0.11 V during the start-up, but at rst_n's
rise the loops started from `out` and `ref` near vss: vdd - in_r reached 0.51 to 0.55 V for 0.1 us
and `ref` was still 4 to 10 mV off at the MSB strobe, which put the power-up calibration at slow at
code 32 instead of 30 (3.8 mV). Fix: the switches hold `out` and `ref` at vdd instead, and the
wells follow through Rf, so that the loops settle from the reverse-biased side. The power-up
bench ends at the chain's codes and the wells never pass their rest level after the rise.

**The wells on a slow supply ramp.** (`signoff sim signoff/poplar.toml startup` and `powerup`,
tramp=100u.) Between vdd = 0.40 and 0.50 V at ss and -40 C every switch on the supply is near its
threshold while the loads' mirrors already conduct, so `out`, `ref` and the wells fall to vss for
about 5 us: vdd - in and vdd - in_r reach 0.476 V at slow and 0.370 V at typ (0.22 V at fast; every
1 us ramp stays under 0.2 V; CI run of 0c526c8). Attempts, with their figures at slow (the first,
second, fifth and sixth were run at typ and fast as well): switches on `in` and `in_r`
(0.475 V), switches on `out` and `ref` of 20 and 10 um (0.475 V) and of 80 and 40 um (0.469 V),
switches on the wells and on `out` and `ref` together (0.449 V), the gate line pulled to vss while
rst_n is low (0.462 V, and the calibration at typ moved two codes as the gate line settled after
the rise), and the loads' cascode gates held at vss while rst_n is low (the TIA then held, but the
replica's line escaped its pull-down, 0.475 V, and the calibration at typ ended at code 32 instead
of 28). Not mended: the
rows startup_forward_bias and powerup_forward_bias stay open at 100 us ramps (signoff/pending);
the switches on `out` and `ref` are kept at 10 and 5 um, since the wider ones gained nothing, and
hold the wells within 0.19 V on 1 us ramps (CI run of 0c526c8). A fix needs the loads held off at
a supply where no switch conducts, which a supply monitor could give.

**The bench's ibias above vdd.** The start-up and power-up benches drove ibias from an ideal
current source with 10 MOhm beside it, which lifted the pin to 1.9 V while the bias cell could not
yet take 10 uA on a slow ramp. A source on the same supply can't, so both benches now feed ibias
from a source that runs out of compliance at vdd.

**The slow ramp's miss came from the benches' source.** (`signoff sim signoff/poplar.toml startup`
and `powerup` with ibias_mirror=1 at typ, slow and fast, 1 and 100 us ramps.) The source above
rises in proportion to vdd from 0 V, so it passes 4 to 5 uA while vdd passes 0.40 to 0.50 V, where
no pMOS on the supply conducts yet, and that current turns the loads' mirrors on while the clamp's
switches are still off. From a pMOS mirror on vdd (two sg13_lv_pmos, w = 8 um, l = 2 um, ng = 2,
the diode's 10 uA scaled by min(1, vdd / 0.8 V)) nothing flows until vdd clears a pMOS threshold:
on a 100 us ramp the start-up bench's largest vdd - in_r is 0.071 V at typ, 0.050 V at slow and
0.219 V at fast, and on a 1 us ramp 0.251 V at slow as the lines settle after it; the search after
the earliest rst_n rise ends at codes 27 / 28 / 26 as before. Kept: both sources in both benches
(benches/ibias_ramp.inc). The mirror's rows gate; the other source's misses stay listed
(signoff/pending), and the datasheet names the source that its start-up figures assume. No
circuit change.

**An operating point lost at slow.** (`signoff run signoff/poplar.toml`, replica_loop at
slow.) With the clamp and the DAC's new reference in, one of the search's operating points in the
replica loop bench stopped on 'timestep too small' with trouble at ibias, after gmin and source
stepping failed; the same deck converged with 1000 iterations for the operating point (itl1) or
with a nodeset on ibias, at the same code. Fix: itl1=1000 in the simulator options of
signoff/poplar.toml, for every bench.

**Overload reaches ref through the shared lines.** (`signoff sim signoff/poplar.toml
tia_overload`.) A 100 uA pulse of 1 us drove `out` to 0.03 to 0.15 V, the load into triode (the
shared load line moved 2.4 to 3.8 mV) and the wells 0.09 to 0.32 V above vdd (the gate line moved
0.6 to 0.9 mV through the pair's gate-to-body capacitance): `ref` moved 14.5 mV at typ, 17.5 at
slow and 9.8 at fast. Ideal clamps in the bench showed what is needed: a current from vdd into
`out` below ref - 0.55 V left 3.1 to 5.7 mV (the wells still rose), a current from `in` to `out`
1.3 to 1.8 mV. An nMOS from `in` to `out` with its gate on `ref` conducted at full scale (8.6 kOhm
over 31 to 33 uA at typ). Fix: the nMOS's gate is a diode copy's level above `lo`, a rppd drop
below vdd, so that the clamp's level follows Rf's corner and its threshold. Swept at 250 to 380
squares: 340 squares leaves `ref` 2.13 mV (typ), 1.55 (fast) and 6.00 (slow) off, with 10.58 kOhm
over 31 to 33 uA at ff, 1.0 V, 85 C; 300 squares gave 4.85 mV at slow but 9.69 kOhm there. A
stiffer load line (100 kOhm filter) did not move the slow figure. At slow full scale leaves
`out` about 90 mV above the load's floor, less than a threshold clamp needs between off and 70
uA. Not mended: overload_reference_shift stays open at slow (signoff/pending).

## Behavioural model

**A second operating point below vss.** The first two-node model's load was (ibranch + (v(out) -
rest)/ro) times 1 - exp(-v(out)/vknee) at every level of `out`. Below vss both factors turn
negative and their product positive, so the DC equations had a second solution near -3.3 V, and the
search deck (a B-source dark current, the bits at code 0) started from it: the first trial drove
`out` towards -10^8 V and the transient stopped on 'timestep too small' at 0.725 us. Fix: below vss
the load keeps its slope at vss, and the stack's current is a smooth maximum with zero, so that the
load rises and the stack falls monotonically and every input current has one solution. The fit
holds ibranch above rest/ro, which the monotonic load needs. Model bench at typ, slow and fast
(`signoff sim signoff/poplar.toml model --corner C --samples 0`): no failed calibration of nine.

**Bandwidth lost to the clip fit.** With the overload clamp in the circuit, the DC sweep no longer
reached the load's floor, and the clip fit bent the floor to follow the clamp: vknee came out at
0.66 V at typ and at its 1 V bound at fast. The floor's factor 1 - exp(-v(out)/vknee) then has a
slope at rest, which added about 110 uS to the model's output conductance at typ and more than
halved its loop gain. The model's bandwidth fell to 13.2 MHz at typ and 14.3 MHz at fast against
20.0 and 20.6 MHz in the transistors (model_bandwidth 33.9 % and 30.4 %). The stack was not at
fault, since its softplus is 5 % of ibranch wide and so passes the whole gmb at rest for any
ibranch. Fix: the model has a clamp of its own (a softplus from `in` to `out` with a fitted level,
slope and width), the floor's slope at rest is taken off the load's line, and vknee is bounded at
rest/8. The clip fit then follows `out` within 3.3 to 3.6 mV rms, and the model's bandwidths are
within 0.4 % of the transistors' at 0.5, 2 and 3 pF at typ, slow and fast.

**A fit that ran away under a planted fault.** (`signoff run signoff/poplar.toml`, fault
well_level_short.) With the wells' level shorted to 9.6 squares the stage has 68.7 dBOhm and 3.7
MHz, and the unbounded least-squares fit of the seven stage parameters ran to ro = 1e-43 Ohm and
ibranch = 1e43 A: the model's response was zero, its bandwidth could not be taken, and the row
read as not measured, so the fault was not caught. Fix: the stage fit is bounded to physical
values (gmb 1 uS to 1 S, ro 100 Ohm to 100 MOhm, rf 1 kOhm to 1 MOhm, each capacitance and tau
over several decades around the design's), and under the fault the model's bandwidth is 3.70 MHz
against 3.67 MHz for the transistors, which the row misses.

**A linear model.** A 30 uA step overshot 10.0 / 11.6 % on transistors and 6.4 / 7.5 % in the
model (typ / slow), with 1 % settling 89 ns against 58 ns, while the AC curves agreed within
0.3 %: gmb was constant. No row judged a fit's residual, so a response with an extra pole at
15 MHz fitted within 0.3 % with co 12.5 pF, tau 6 ns and ro 1.27 kOhm. Fix: the stage is fitted
again with 10 and 30 uA of light and its values follow the wells' rise between those levels;
ref has the replica's loop and the shared lines' noise; the supply current and the comparator's
offset are fitted; every least-squares fit raises when it does not converge, and rows hold each
residual and count the fitted values outside their physical ranges.

**The lines' slow tail.** The first large-signal model missed the 1 % settling of a 10 uA step
by 25.7 % at typ and 24.4 % at fast: the transistors' `out` still moved by 0.2 to 0.3 % of the
step for about 0.4 us, from MB's and MC's overlaps kicking the gate and cascode lines. Fix: a
high-passed conductance at `out` (gslow over tslow, about 4 uS and 400 ns), fitted with the
stage on the responses from 10 kHz. Settling then agrees within 0.6 % at 10 uA and 2.8 % at 30
uA. The 10 uA row is sensitive by construction: the transistors' second ring peaks at 1.1 % of
the step, just over the 1 % band. ro at 30 uA is held at the top of its range (1 MOhm), where the
response no longer depends on it.

**A planted slip that stopped the bench.** The first model fault (the DAC's sink added to the DC
sweep's input current instead of taken off) stopped the bench in the clip fit, so its row had no
value rather than a value over its limit. Fix: the fault is now the DAC's full-scale code written
as 64, which the fixture wraps to code 0; model_dac_fit reads about 212 LSB at every corner.

## Calibration

Figures in this section are from `signoff sim signoff/poplar.toml BENCH --corner C --samples 0`,
on the extracted core, unless a note names another run.

**Figures read before the circuit settled.** The chain read its calibration error 1.5 us after
done and the offset before calibration 150 ns after `out` left vdd, so neither was the settled
figure, and the mismatch rows came from the same reading. Fix: the chain's deck takes two
operating points after its transient, with rst_n high and the logic's pins held by the bench
(benches/logic.inc's hold, 0 through the transient): one at the code found and one at code 0.
The rows read those, and a row holds the drift from 0.2 to 0.3 us after done to the settled
point. The settling bench (outside CI, `make settling`) follows the chain for 60 us after done
and ends within 0.0002 mV of the operating point at typ. Before any change of the circuit
(0d2e630's cells with the new benches) the settled error was 5.45 mV at fast (code 26; 1.21 mV
at done, a drift of 4.23 mV) and 1.59 mV at slow (code 28; drift 0.46 mV); typ was not rerun
(the review read 2.91 mV at code 27). The offset before calibration at code 0 is 61 to 75 mV
against the 48 to 50 mV read early.

**Gate leak through the DAC reference filter.** Before the change the filter_drop bench put
vbn_dac 18.8 mV lower with rst_n high than with rst_n low at fast, and the dac bench moved code
63 by 5.18 LSB between the two. The sinks' thin-oxide gates (about 800 um2) draw 19 nA through
the 1 MOhm of rppd. Fix: no resistor on the line. The DAC reference is 128 diode copies of the
unit sink at 25 uA, so the leak is 0.08 % of the reference, and the larger bank stands in for the
filter's noise rejection (its current noise reaches the sinks divided by the square root of the
copies). With 1 kOhm in place of the 1 MOhm and 32 copies the noise of out - ref at 100 kHz rose
from 4.77 to 4.88 pA/rtHz at fast; with 64 copies 4.84, with 128 copies 4.80. The bypass switches
went with the resistor. dac_reset_shift now reads at most 0.0024 LSB.

**Gate line of the DAC kicked at rst_n's rise.** With the 128 copies fed from vbp_ped, the
settling bench showed vbp_ped falling 6.5 mV at rst_n's rise and recovering over about 3 us, and
vbn_dac following it by 7 mV; `out - ref` drifted 0.50 mV after done at typ, and a recalibration
at fast with 8 uA of light ended one code from the power-up one (48, then 49). While rst_n is low
the clamp holds `out` at vdd and `in` sits above it, so the pedestal's four units are in triode;
at the release `in` falls by about 0.3 V and their gate charge pulls vbp_ped. The 40 reference
units of the DAC had tripled the line's capacitance and slowed its recovery. This is the second
term of the recalibration's code change that the review left unexplained (before any change: 26,
then 27 at fast with 3 uA). Fix: the DAC's reference units on a line of their own (vbp_dr), fed by
16 reference units at 10 uA through a copy of the reference mirror's sink. Drift after done is now
0.04 mV at typ in the settling bench, and both calibrations end on the same code at 3 and 8 uA at
every corner.

**The price of the separate line.** vbp_ped's noise had reached the pedestal and the DAC in
opposite senses, so that it cancelled in part; on separate lines the two reference noises add.
The first separate line (8 units at 5 uA) put the noise band at fast to 5.05 pA/rtHz (limit 5). A
longer sink for it (8 um) lowered the noise to 4.93 but moved the LSB from 178 to 246 nA across
the corners, since its threshold no longer tracked the reference mirror's. The line now has 16
units at 10 uA with a sink of the mirror's own geometry: 4.94 pA/rtHz at fast. The margin on the
noise band at fast is 1.3 %, where it was 4.5 %. A shared line with a pedestal reference at 10 uA
was measured too: 4.77 pA/rtHz and a drift of 0.39 mV at fast, but the recalibration at fast with
8 uA again ended one code apart (2.35 mV), so it was not kept. A 1 MOhm filter on vbp_dr was
tried once: the 40 pMOS units' gates leak 11 nA at fast, 11 mV across the resistor.

**Quantisation error.** The search keeps a bit while `out` is below `ref`, so it ends on the code
below the null and the settled error lies between zero and one LSB (2.1 mV at typ, 2.4 mV at
fast): 2.13 mV at typ against the 3 mV row. Fix: half a unit in the DAC, dumped to vdd while en is
high and sinking from `in` once the search ends, centres the error on the null. Settled error after the change: 0.12 / 0.22 / 0.54 mV (typ / slow
/ fast), drift 0.09 / 0.07 / 0.11 mV, at 9102ea3.

**Redirected comparisons in a control section.** The first settled-error deck compared the pins'
levels with `>` in a `let`, which ngspice takes as output redirection: it wrote files named after
the right-hand side and held the mean of the whole run, so one recalibration held code 48 where
the pins carried 49. The post's check of the held code caught it. Fix: `gt` and `lt`.

## Logic

**Logic power above its budget.** The flow's power report puts the search at 18.2 uW at the
typical corner, 1.2 V (about 15 uA) with OpenSTA's default activity, against the architecture's
budget of 10 uA. The clock runs on after done, and the 20 flip-flops' clock pins and the clock
tree draw most of it. Not mended: the supply current with the logic, about 428 uA at typ, stays
under the 500 uA row. Gating the logic's clock with done would remove most of it.

**One miss in the calibration record.** `make calibration` (the search against the model over
384 dark currents in 40 nA steps) failed one case: at -2.44 uA the DAC meets the dark current
exactly at code 1 (ideal code 1.00) and the search ended at code 0. The search keeps a bit only
while `out` is below `ref`, so at an exact boundary the comparator's resolution (0.2 mV in the
model) picks either code, and the post's one-LSB bound is met only up to rounding. The residual
is one LSB, about 2.6 mV at `out`, well inside the 20 mV of the calibration error row. The case
stays in the record as a miss; the post's bound is unchanged.

**Clock gate that left the clock running on.** (Mends the first note above. Figures from OpenSTA
on the routed logic with the kit's typical Liberty, `flow/run.sh`.) A first gate, the kit's
sg13g2_lgcp_1 at the clock root in front of every register but the reset synchroniser's, still
drew 5.2 uW after done with its enable off: the flow's clock tree split the root between the gate
and the synchroniser and balanced their latencies with eight buffers, all on the clock that runs
on (3.6 uW), and the synchroniser's two registers took 1.1 uW. Fix: the tree is built behind that
gate only (`CTS_ARGS` with `-clk_nets clk_search` in flow/config.mk), and a gate in front of it
and of the synchroniser (u_gate_sync in rtl/sar.sv), enabled while done is low, stops the clock
there after done; while rst_n is low the synchroniser still runs, so that it can release. After
done the logic draws 0.22 uW, u_gate_sync's clock pin and leakage (logic_idle_uw); while
searching, 19.2 uW (logic_power_uw).

**Two clocks a trial left no room for more trials.** Every trial took two clocks and done came
15 clocks (1.42 us) after rst_n, which a search with more trials would overrun. Fix: bits 3 to 0
step by at most 17 mV at `out` and settle within half a clock (in the slow chain `out - ref` at
their strobes was within 0.1 mV of its value 10 ns earlier), so they are one-clock trials: the
next code is set at the falling edge that takes `cmp` and strobed at the next rising edge. Bits 5
and 4 keep a whole clock and a half. Every search register now switches at falling edges, and the
search's clock gate opens on the synchroniser's first stage, which saves one clock. done comes
10.5 clocks after rst_n (0.97 us in the chain at every corner). The flow's searching power rose
from 19.2 to 24.7 uW; after done it is 0.21 uW. The range flag (high with done at code 0 or 63)
cannot tell a null within the last LSB from one beyond it, so a dark current within one LSB of
either end raises it too.

**A figure printed after a failed compile.** benches/sar_sim.sh printed the other Icarus bench's
`failures = 0` when one bench failed to compile (the script still exited 1). Fix: a compile
failure withholds that bench's figures.
