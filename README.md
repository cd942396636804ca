# poplar-sense

poplar-sense is a self-calibrating photodiode transimpedance front end on IHP SG13G2 (sg13_lv MOS,
rppd, cap_cmim) for the optical port of a low-power microcontroller: one supply of 1.0 to 1.32 V,
-40 to 85 C, a 2 pF photodiode with its cathode on vdd, 30 uA full scale, 10 MHz bandwidth. The
input stage is body-driven: the photodiode drives the n-wells of a composite-cascode pMOS pair
whose gates carry only bias. At each power-up a 6-bit successive-approximation search sets a
current DAC that nulls the photodiode's dark current and the stage's own offset against a
replica of the stage.

```
 vdd ─────┬──────────────┬────────────────────────────────────────────────┐
          │ photodiode   │ pedestal (2.5 uA)    ┌────── Rf (rppd) ────────┐ │
          ▼ (2 pF)       ▼                      │                         │ │
  in ─────┴──────────────┴────────┬──── wells ──┤ MA/MB body-driven, Cf    ├─┴── out ──┐
                                  │             │ composite cascode TIA ──┘           │
            DAC: 63 x 200 nA steered nMOS sinks                               ┌───────┴────┐
                                  ▲             replica TIA 1:2 (input open) ─┤ StrongARM  ├── cmp
                                  │ code[5:0]                        ref ─────┤ + SR latch │
                       ┌──────────┴──────────┐                                └─────▲──────┘
      clk, rst_n ─────►│ search (rtl/sar.sv) │◄── cmp                   en ─────────┘
                       └───── done, en ──────┘
 ibias (10 uA) ──► bias: cascoded mirror, replica bias for vbp (wells at vdd - 0.21 V), one gate
                   line vbp and one load line vbn for TIA and replica (its filter bypassed while
                   rst_n is low), 20 pF on ref, DAC and pedestal references on lines of their own
 clamp:            out and ref held at vdd while rst_n is low; an nMOS from in to out in overload
```

| block | file |
|---|---|
| TIA (body-driven composite cascode) and its 1:2 replica, drawn | `cells/core.spice`, `layout/core.py` |
| 6-bit current DAC and pedestal | `cells/dac.spice` |
| StrongARM comparator with clock gate and SR latch | `cells/comparator.spice` |
| bias: cascoded mirror, replica bias for vbp, shared gate and load lines, reference output | `cells/bias.spice` |
| clamp: power-up hold of out and ref, overload clamp from in to out | `cells/clamp.spice` |
| top wiring (not a sign-off cell) | `cells/poplar.spice` |
| calibration search with its clock gates and out-of-range flag | `rtl/sar.sv` (and `rtl/sar_cosim.sv` for ngspice's d_cosim), `flow/` |
| behavioural model of the analog top and its fit | `model/poplar.va`, `model/fit.py` |

The technique is that of "Performance Evaluation of Gate-Driven and Body-Driven MOS-Based
Transimpedance Amplifiers", section 4.4 (the body-driven composite cascode); it is sized here
with the architecture's two-node model and the kit's PSP cards.

## Results

The TIA and its replica share one gate line and one load line, so the bias cell's noise is common
to `out` and `ref` and cancels in `out - ref`, the difference a user reads. The gate line is the
bias stack's own node, unfiltered and stiff (about 110 pF on it), so MB's gate-to-drain overlap
leaves no tail after a pulse. A clamp cell holds `out` and `ref` at vdd while rst_n is low, so the
input wells stay near vdd at power-up, and carries the photocurrent beyond full scale from `in`
to `out` in overload. The DAC's current does not follow the supply, and a cmim from vdd into its
cascode returns the current that the wells' capacitance draws when `in` follows vdd. The state at
done is the settled state: the DAC's reference carries no DC through a filter resistor and sits
on a line of its own, so the search's result holds after done and a recalibration repeats it, and
half a DAC unit that joins at done centres the error on the null. The logic raises range when the
search ends at an end of the code, and its clock stops after done. The core (TIA and replica) is
drawn, inside a ring of substrate ties: every transistor row below simulates the project's
extracted netlist of it (Magic's extraction of build/layout/core.gds with each device's fingers
folded and the n-wells' junction capacitance added, by layout/extracted.py), with the DAC,
comparator, bias and clamp cells as schematics (estimated wire loads, junction areas from the kit's
models). signoff's own table labels such a mixed deck "schematic". Figures are from `signoff run`
in the CI run named under the tables. "Worst" is the worst corner of typ (tt, 1.2 V, 27 C), slow
(ss, 1.0 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs); mismatch rows are over
their samples. doc/datasheet.md gives more of them.

| row | limit | typ | worst (where) | from | status |
|---|---|---|---|---|---|
| transimpedance at 100 kHz (tia_ac) | >= 80 dBOhm | 81.75 | 80.81 (fast) | extracted | met |
| bandwidth, -3 dB (tia_ac) | >= 10 MHz | 19.76 | 19.76 (typ) | extracted | met |
| bandwidth, stretch | >= 20 MHz | 19.76 | 19.76 (typ) | extracted | missed (stretch) |
| TIA loop phase margin, Cpd 0.5-3 pF (tia_loop) | >= 45 deg | 67.4 at 2 pF | 62.0 (slow, 0.5 pF) | extracted | met |
| replica loop phase margin (replica_loop) | >= 45 deg | 63.5 | 61.3 (slow) | extracted | met |
| input noise of out - ref at 1 MHz (tia_noise) | <= 5 pA/rtHz | 3.42 | 3.80 (fast) | extracted | met (stretch 3 missed) |
| forward bias, any body-driven junction (tia_fwd) | <= 0.35 V | 0.255 | 0.271 (slow) | extracted | met |
| DAC net sink at code 0 (dac) | <= -2 uA | -2.41 | -2.35 (slow) | schematic | met |
| DAC net sink at code 63 (dac) | >= 6 uA | 10.09 | 9.67 (slow) | schematic | met |
| whole circuit, 30 uA step / 30 uA (chain; chain_typ) | >= 10 kOhm | 12.38 | 11.17 (fast) | extracted | met |
| calibration error, 3 uA dark current, settled (chain) | <= 20 mV | 0.12 | 0.54 (fast) | extracted | met |
| calibration error, 20 mismatch samples, slow, -40 and 85 C | <= 20 mV | - | 3.22 (85 C, sample 6) | extracted | met |
| calibration time (chain) | <= 2 us | 0.97 | 0.97 (typ) | extracted | met |
| supply current after calibration, 1.2 V typ (chain) | <= 500 uA | 395 | - | extracted | met |
| offset before calibration, settled at code 0 (chain, reported only) | - | 66.4 mV | 73.3 mV (slow) | extracted | reported |
| start-up settling, 1 us ramp (startup) | <= 10 us | 4.04 | 4.39 (slow) | extracted | met |
| model bandwidth error (model) | <= 10 % | 0.007 | 0.083 (fast) | model against extracted | met |
| logic bench failures; unknown outputs after reset (sar_sim) | 0; 0 | 0; 0 | - | logic simulation | met |
| logic slack at 100 ns, 5 % derate; routing violations (sar_flow) | >= 0 ns; 0 | 0.130; 0 | hold, fast | routed logic | met |

The supply current is the analog blocks' at typ with the bench's 10 uA of ibias and 3 uA of dark
current flowing through the supply pin; the logic adds 0.2 uA after done (0.21 uW at the kit's
typical Liberty, from the flow bench) and draws 24.7 uW for the 0.97 us of the search. The DAC's
reference now draws 35 uA (25 uA in its diodes, 10 uA in its line), against 6.25 uA before.

The project's own rows (signoff/poplar.toml and signoff/core.toml), from the same run:

| row | limit | worst (where) | from | status |
|---|---|---|---|---|
| settled calibration error, 3 uA (chain, cal_error_settled) | <= 3 mV | 0.54 (fast) | extracted | met |
| drift of out - ref from done to the settled point (chain, cal_drift) | <= 1 mV | 0.11 (fast) | extracted | met |
| DAC current at code 63, rst_n high against low (dac, dac_reset_shift) | <= 0.1 LSB | 0.0024 (fast) | schematic | met |
| settled errors of a calibration and a recalibration, 3 and 8 uA (recal, recal_repeat) | <= 2.1 mV apart | 0 (same code everywhere) | extracted | met |
| vdd - in and vdd - in_r through both calibrations (recal, recal_forward_bias) | <= 0.35 V | 0.228 (slow) | extracted | met |
| out-of-range flag wrong at -3, 3 and 12 uA (range, range_failures) | 0 | 0 | extracted | met |
| noise of out - ref, largest from 100 kHz to 10 MHz (tia_noise, noise_band) | <= 5 pA/rtHz | 4.94 (fast) | extracted | met |
| out 1 us after a 40 us, 30 uA pulse, from its level before (tia_pulse, pulse_memory) | <= 2.5 mV | 0.63 (slow) | extracted | met |
| whole loop's margin from 1 uA steps at 3 and 32 uA, Cpd 0.5-3 pF (tia_step, whole_loop_margin) | >= 45 deg | 53.0 (slow, 0.5 pF) | extracted | met |
| loop margin at full scale, Cpd 0.5-3 pF (tia_loop_fs, phase_margin_full_scale) | >= 45 deg | 54.6 (slow, 0.5 pF) | extracted | met |
| transimpedance kept, bandwidth kept, supply current kept (tia_ac, chain) | >= 80.5 dBOhm; >= 16.8 MHz; <= 413 uA | 80.81 (fast); 19.76 (typ); 395 | extracted | met |
| vdd - in and vdd - in_r from the supply's rise, rst_n low, ibias from a pMOS mirror on vdd, 1 and 100 us ramps (startup, startup_forward_bias_mirror) | <= 0.35 V | 0.251 (slow, 1 us); 0.219 (fast, 100 us) | extracted | met |
| the same through the search after rst_n's earliest rise (powerup, powerup_forward_bias_mirror) | <= 0.35 V | 0.251 (slow, 1 us); 0.229 (slow, 100 us) | extracted | met |
| start-up settling with the mirror, 1 and 100 us ramps (startup, startup_mirror) | <= 10 us | 4.42 (slow, 1 us); 9.94 (fast, 100 us) | extracted | met |
| vdd - in and vdd - in_r from the supply's rise, rst_n low, ibias rising with vdd from 0 V, 1 us ramps (startup, startup_forward_bias) | <= 0.35 V | 0.180 (slow) | extracted | met |
| the same, 100 us ramps | <= 0.35 V | 0.476 (slow); 0.370 (typ) | extracted | open |
| the same through the search after rst_n's earliest rise, 1 us ramps (powerup, powerup_forward_bias) | <= 0.35 V | 0.227 (slow) | extracted | met |
| the same, 100 us ramps | <= 0.35 V | 0.476 (slow); 0.370 (typ) | extracted | open |
| rejection of vdd by out - ref, 1 kHz-100 kHz, Cpd 0.5-3 pF, cathode on vdd (supply, supply_rejection_low) | >= 30 dB | 44.5 (slow, 3 pF) | extracted | met |
| the same at 10 MHz (supply, supply_rejection_10m) | >= 12 dB | 21.2 (slow, 0.5 pF) | extracted | met |
| shift of ref under a 100 uA, 1 us overload (tia_overload, overload_reference_shift) | <= 3 mV | 6.11 (slow); 2.23 (typ) | extracted | open |
| out 1 us after that overload (tia_overload, overload_recovery) | <= 2.5 mV | 0.41 (slow) | extracted | met |
| mismatch rows at slow (20 samples) and fast (5 samples): vdd - in after calibration; whole-circuit transimpedance | <= 0.35 V; >= 10 kOhm | 0.265 V (slow, 85 C, sample 1); 11.22 kOhm (fast, sample 1) | extracted | met |
| shift of `ref` under a 30 uA pulse (chain, reference_shift) | <= 3 mV | 2.04 mV (slow) | extracted | met |
| transimpedance over the last 2 uA of full scale, ss, 1.0 V, 85 C and ff, 1.0 V, 85 C (tia_fwd) | >= 10 kOhm | 12.2; 10.6 kOhm | extracted | met |
| comparator decision time, wrong decisions, input error at the strobe | <= 10 ns; 0; <= 2 mV | 6.3 ns; 0; 0.24 mV (slow) | schematic | met |
| model rows: own bandwidth, bandwidth at 0.5 and 3 pF, noise at 100 kHz and 10 MHz (model) | >= 10 MHz; <= 10 % each | 19.76 MHz (typ); 0.05; 0.12; 6.3; 0.70 % | model against extracted | met |
| model rows: overshoot at 10 and 30 uA, 1 % settling at 10 and 30 uA, supply current (model) | <= 2 points; <= 15 %; <= 10 % | 0.62; 1.14 points; 0.61; 2.79 %; 0.27 % | model against extracted | met |
| model rows: fit residuals (stage, levels, noise, clip, DAC, ref, shared noise), values out of range | each its own; 0 | all met; 0 | model | met |
| the search against the model just fitted, calibrations failed (model, search_model_failures) | 0 | 0 of 9 | model | met |
| power of the routed logic after done, typical Liberty (sar_flow, logic_idle_power) | <= 0.6 uW | 0.213 uW | routed logic | met |
| bandwidth, signoff/core.toml on the core alone (tia_ac) | >= 10 MHz | 19.76 MHz (typ) | extracted | met |

The margins that are thin: the noise band has 1.3 % at fast, down from 4.5 %, since the DAC's
reference line no longer shares its noise with the pedestal's (design notes, Calibration); the
transimpedance is 0.3 dB over the project's 80.5 dBOhm at fast, and the whole loop's margin of 53
degrees misses the aim of 55. The noise stretch row (3 pA/rtHz at 1 MHz) is missed at typ and
fast, and the bandwidth stretch (20 MHz) by 0.24 MHz at typ.

The drawn core is 278.0 x 65.1 um (18,110 um2): the pMOS rows sit in a ring of substrate ties with
a tie in every gap between wells, and the feedback wires fb and fb_r run inside the cell to 2 um
short of the out and ref risers, so that the loop benches can still break them and the top closes
the gap. The kit's DRC finds no error in it and its LVS matches cells/core.spice
(signoff/core.toml). The two kit rules that the project measures itself (`layout/rules.py`: LU.b
and the wide-line spacing of Metal1 to Metal5 and TopMetal2) hold on it. The bias, DAC, comparator
and clamp cells are not drawn; the bias cell's capacitors are split into MIMs within the kit's
largest (5,625 um2) for when it is.

Run: `.ci/run` on a clean clone of commit 0821372 with the shared documents beside it and an
empty HOME, 2026-12-25, 59 min 23 s while the power-up record ran beside it: 134 tests passed;
`signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, the extracted netlist,
core_bandwidth, the layout fault caught) and `signoff run signoff/poplar.toml` SIGNOFF OPEN (69 of
72 rows met, the three open rows on the list of open items; the six planted faults caught). The
circuit is that of 9102ea3: 0821372 adds the start-up benches' second ibias source and its three
rows. Every figure in the tables above was compared with this run's values and matches it; the
core alone's bandwidth, 19.73 MHz in the README of 9102ea3, is 19.76 MHz here. The commits after
0821372 change only documents and records.

The open items, listed in signoff/pending with their best figures and attempts, are the wells'
forward bias on a 100 us supply ramp with ibias from a current that rises with vdd from 0 V
(between vdd = 0.40 and 0.50 V it passes 4 to 5 uA, no switch on the supply conducts, and the
loads' mirrors do; from a pMOS mirror on vdd, the source that the datasheet's start-up figures
assume, the same rows are met), the shift of `ref` in overload at slow, the modes (high
gain and power-down) and the undrawn blocks. doc/design_review.rst holds every case of the reviews
with the row or run that covers it, and doc/design-notes.md each design failure met.

Records outside CI, each written by `design/record.py` at a clean commit named in its header:
`doc/settling.md` (`make settling`: the chain followed for 60 us after done at the three corners,
out - ref 55 us after done within 0.0002 mV of the operating point that CI reads, a drift of 0.07 to 0.11 mV from done, and the DAC's and the pedestal's lines within 0.08 mV of their level at done), `doc/powerup.md` (`make powerup`, at 0821372: the start-up and power-up benches
after 1 us and 100 us supply ramps with ibias from each of the two sources, rst_n 10 us after the
supply reaches 90 % in the power-up bench; the search ends at the chain's codes at every corner with
either source, with an error of at most 0.53 mV from the rising current and 1.10 mV from the
mirror, whose output differs a little from 10 uA. `signoff sim` judges every row that reads a
bench's figure at the run's own settings, so the record also lists the mirror's rows and the
start-up settling row as missed in the runs with the rising current at 100 us; those misses are the
rising current's, as in CI's open rows) and `doc/linearity.md` (`make
linearity`: the DAC at every code, an LSB of 190.8 to 213.6 nA, DNL at most 0.022 LSB and INL 0.064 LSB). `doc/crossings.md` (`make crossings`, 98
runs at 43bf146), `doc/calibration.md` (`make calibration`, at 0c526c8) and `doc/schematic.md`
(`make schematic`, before the gate lines were rebuilt) were written on earlier circuits and are not
rerun here: the DAC's reference and the core's ring came after them.

![drawn core](doc/core_layout.png)

## Using it

Two commands, from the root of a clone, do all set-up on a fresh machine of the project's kind
(ngspice, OpenVAF, Verilator, Icarus, Yosys and OpenROAD with the flow scripts, KLayout, Magic and netgen, the
ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff` on PATH):

    make chain     # set-up, then the whole circuit at typical: calibration from reset, then a 30 uA step
    make test      # set-up, then the tests, `signoff run` on each configuration, and the open items

Set-up builds the logic's library for d_cosim and the model for OSDI, draws the core
(`layout/core.py` with the kit's PCells in KLayout) and makes its extracted netlist. `make flow`
takes the logic through the kit's stock OpenROAD flow; `make plots` redraws the datasheet's
plots from the last `signoff run`. `make chain` prints the code the search
found, the calibration time and error, the offset before calibration, the supply current, the
shift of `ref` and the transimpedance of the 30 uA step (`chain typ: code=...`). `make test` is
what CI (`.ci/run`) calls, after installing what the project uses.

The project needs `signoff`, its sign-off tool: `signoff run` judges every configuration in
`signoff/` against the specification's locked limits (`signoff/poplar.limits.toml`, a copy that
only the specification's owner changes). Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints.

## Layout of the repository

- `cells/`: the blocks, hand-written SPICE subcircuits with the reason for each size beside it.
- `layout/`: the core's drawing (`core.py`), the project's extracted netlist (`extracted.py`),
  the two kit rules measured by the project (`rules.py`), the wells' series resistance
  (`wells.py`) and the picture of the core (`picture.py`).
- `benches/`: plain ngspice decks, one a bench (`fixture.inc`, `search.ctl`, `injection.ctl` and
  `logic.inc` are shared: the fixture, the search for the DAC code that cancels the dark current,
  the double injection of the two loop benches, and the logic in d_cosim).
- `meas/`: the figures that `.meas` can't give (bandwidth, phase margin by double injection, noise
  contributors, forward bias, settling, the chain's figures), in Python with numpy.
- `model/`: the Verilog-A model of the analog top and its fit bench; `flow/`: the logic's
  OpenROAD configuration, constraints and script.
- `rtl/`: the search; `tests/`: the tests (pytest: measurement code, extracted netlist, layout
  rules), the logic's benches (Icarus), planted faults (`tests/faults/`) and test inputs
  (`tests/cases/`).
- `signoff/`: the sign-off configurations (`poplar.toml`, `core.toml`), the locked limits, and
  the open items. `design/`: a configuration outside CI for the crossings, power-up, the 60 us
  settling run and the schematic's operating point (`tia_op`), and the script that records them.
- `doc/datasheet.md`: the datasheet, with its plots (`doc/plots.py`);
  `doc/design-notes.md`: each design failure met, with its cause and fix;
  `doc/design_review.rst`: each case of the design reviews, with the test or run that covers it.
