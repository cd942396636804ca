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
