# poplar-sense: design notes

Each design failure met while building the first cut, with its cause and its fix. Figures come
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
and is left for the polishing step.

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
