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
            DAC: 63 x 196 nA steered nMOS sinks                               ┌───────┴────┐
                                  ▲             replica TIA 1:2 (input open) ─┤ StrongARM  ├── cmp
                                  │ code[5:0]                        ref ─────┤ + SR latch │
                       ┌──────────┴──────────┐                                └─────▲──────┘
      clk, rst_n ─────►│ search (rtl/sar.sv) │◄── cmp                   en ─────────┘
                       └───── done, en ──────┘
 ibias (10 uA) ──► bias: cascoded mirror, replica bias for vbp (wells at vdd - 0.21 V), one gate
                   line vbp and one load line vbn for TIA and replica, 20 pF on ref, DAC and
                   pedestal references (filters bypassed while rst_n is low)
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
| calibration search with its clock gates | `rtl/sar.sv` (and `rtl/sar_cosim.sv` for ngspice's d_cosim), `flow/` |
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
cascode returns the current that the wells' capacitance draws when `in` follows vdd, so `out -
ref` rejects the supply by at least 46 dB up to 100 kHz and 21 dB at 10 MHz. The logic's clock
stops after done. The core (TIA and replica) is drawn: every transistor row below simulates the
project's extracted netlist of it (Magic's extraction of build/layout/core.gds with each device's
fingers folded and the n-wells' junction capacitance added, by layout/extracted.py), with the DAC,
comparator, bias and clamp cells as schematics (estimated wire loads, junction areas from the kit's
models). signoff's own table labels such a mixed deck "schematic". Figures are from `signoff run`
in the CI run named under the tables. "Worst" is the worst corner of typ (tt, 1.2 V, 27 C), slow
(ss, 1.0 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs); mismatch rows are over
their samples. doc/datasheet.md gives more of them.

| row | limit | typ | worst (where) | from | status |
|---|---|---|---|---|---|
| transimpedance at 100 kHz (tia_ac) | >= 80 dBOhm | 81.8 | 80.8 (fast) | extracted | met |
| bandwidth, -3 dB (tia_ac) | >= 10 MHz | 19.8 | 19.8 (typ) | extracted | met |
| bandwidth, stretch | >= 20 MHz | 19.8 | 19.8 (typ) | extracted | missed (stretch) |
| TIA loop phase margin, Cpd 0.5-3 pF (tia_loop) | >= 45 deg | 67.5 at 2 pF | 62.2 (slow, 0.5 pF) | extracted | met |
| replica loop phase margin (replica_loop) | >= 45 deg | 63.5 | 61.4 (slow) | extracted | met |
| input noise of out - ref at 1 MHz (tia_noise) | <= 5 pA/rtHz | 3.39 | 3.77 (fast) | extracted | met (stretch 3 missed) |
| forward bias, any body-driven junction (tia_fwd) | <= 0.35 V | 0.255 | 0.271 (slow) | extracted | met |
| DAC net sink at code 0 (dac) | <= -2 uA | -2.51 | -2.45 (slow) | schematic | met |
| DAC net sink at code 63 (dac) | >= 6 uA | 9.69 | 9.50 (slow) | schematic | met |
| whole circuit, 30 uA step / 30 uA (chain; chain_typ) | >= 10 kOhm | 12.4 | 11.2 (fast) | extracted | met |
| calibration error, 3 uA dark current (chain) | <= 20 mV | 1.46 | 1.46 (typ) | extracted | met |
| calibration error, 20 mismatch samples, slow, -40 and 85 C | <= 20 mV | - | 4.91 (85 C, sample 9) | extracted | met |
| calibration time (chain) | <= 2 us | 1.42 | 1.42 (typ) | extracted | met |
| supply current after calibration, 1.2 V typ (chain) | <= 500 uA | 365 | - | extracted | met |
| offset before calibration (chain, reported only) | - | 48.5 mV | 49.6 mV (fast) | extracted | reported |
| start-up settling (startup) | <= 10 us | 6.39 | 7.31 (slow) | extracted | met |
| model bandwidth error (model) | <= 10 % | 0.24 | 0.25 (fast) | model against extracted | met |
| logic bench failures; unknown outputs after reset (sar_sim) | 0; 0 | 0; 0 | - | logic simulation | met |
| logic slack at 100 ns, 5 % derate; routing violations (sar_flow) | >= 0 ns; 0 | 0.133; 0 | hold, fast | routed logic | met |

The supply current is the analog blocks' at typ with the bench's 10 uA of ibias and 3 uA of dark
current flowing through the supply pin; the logic adds 0.2 uA after done (0.22 uW at the kit's
typical Liberty, from the flow bench) and draws 19.2 uW for the 1.42 us of the search.

The project's own rows (signoff/poplar.toml and signoff/core.toml), from the same run:

| row | limit | worst (where) | from | status |
|---|---|---|---|---|
| noise of out - ref, largest from 100 kHz to 10 MHz (tia_noise, noise_band) | <= 5 pA/rtHz | 4.77 (fast) | extracted | met |
| out 1 us after a 40 us, 30 uA pulse, from its level before (tia_pulse, pulse_memory) | <= 2.5 mV | 0.61 (slow) | extracted | met |
| whole loop's margin from 1 uA steps at 3 and 32 uA, Cpd 0.5-3 pF (tia_step, whole_loop_margin) | >= 45 deg | 53.0 (slow, 0.5 pF) | extracted | met |
| loop margin at full scale, Cpd 0.5-3 pF (tia_loop_fs, phase_margin_full_scale) | >= 45 deg | 54.6 (slow, 0.5 pF) | extracted | met |
| transimpedance kept, bandwidth kept, supply current kept (tia_ac, chain) | >= 80.5 dBOhm; >= 16.8 MHz; <= 413 uA | 80.8 (fast); 19.8 (typ); 365 | extracted | met |
| vdd - in and vdd - in_r from the supply's rise, rst_n low, 1 us ramps (startup, startup_forward_bias) | <= 0.35 V | 0.193 (slow) | extracted | met |
| the same, 100 us ramps | <= 0.35 V | 0.476 (slow); 0.370 (typ) | extracted | open |
| the same through the search after rst_n's earliest rise, 1 us ramps (powerup, powerup_forward_bias) | <= 0.35 V | 0.227 (slow) | extracted | met |
| the same, 100 us ramps | <= 0.35 V | 0.476 (slow); 0.370 (typ) | extracted | open |
| rejection of vdd by out - ref, 1 kHz-100 kHz, Cpd 0.5-3 pF, cathode on vdd (supply, supply_rejection_low) | >= 30 dB | 46.1 (slow) | extracted | met |
| the same at 10 MHz (supply, supply_rejection_10m) | >= 12 dB | 21.0 (slow, 0.5 pF) | extracted | met |
| shift of ref under a 100 uA, 1 us overload (tia_overload, overload_reference_shift) | <= 3 mV | 6.00 (slow); 2.13 (typ) | extracted | open |
| out 1 us after that overload (tia_overload, overload_recovery) | <= 2.5 mV | 0.57 (slow) | extracted | met |
| vdd - in after calibration, 30 uA pulse, 20 mismatch samples at slow | <= 0.35 V | 0.262 V (85 C, sample 6) | extracted | met |
| the same, 5 mismatch samples at fast | <= 0.35 V | 0.222 V (sample 1) | extracted | met |
| whole-circuit transimpedance, 20 mismatch samples at slow | >= 10 kOhm | 13.7 kOhm (-40 C, sample 10) | extracted | met |
| the same, 5 mismatch samples at fast | >= 10 kOhm | 11.2 kOhm (sample 5) | extracted | met |
| shift of `ref` under a 30 uA pulse (chain, reference_shift) | <= 3 mV | 1.98 mV (slow) | extracted | met |
| transimpedance over the last 2 uA of full scale, ss, 1.0 V, 85 C (tia_fwd) | >= 10 kOhm | 12.3 kOhm | extracted | met |
| the same, ff, 1.0 V, 85 C | >= 10 kOhm | 10.6 kOhm | extracted | met |
| comparator decision time, 1 mV | <= 10 ns | 6.3 ns (slow) | schematic | met |
| comparator wrong decisions | 0 | 0 | schematic | met |
| comparator input error at the strobe | <= 2 mV | 0.24 mV (slow) | schematic | met |
| fitted model's own bandwidth (model, model_own_bandwidth) | >= 10 MHz | 19.9 MHz (typ) | model | met |
| model against transistors where nothing was fitted: bandwidth at 0.5 and 3 pF, noise at 100 kHz and 10 MHz (model) | <= 10 % each | 0.24; 0.28; 0.80; 6.82 % | model against extracted | met |
| the search against the model just fitted, calibrations failed (model, search_model_failures) | 0 | 0 of 9 | model | met |
| power of the routed logic after done, typical Liberty (sar_flow, logic_idle_power) | <= 0.6 uW | 0.217 uW | routed logic | met |
| bandwidth, signoff/core.toml on the core alone (tia_ac) | >= 10 MHz | 19.8 MHz (typ) | extracted | met |

The margins that are thin: the noise band has 5 % at fast, the transimpedance 0.3 dB over the
project's own 80.5 dBOhm at fast, and the whole loop's margin of 53 degrees misses the aim of 55.
The noise stretch row (3 pA/rtHz at 1 MHz) is missed at typ and fast, and the bandwidth stretch
(20 MHz) by 0.19 MHz at typ since the DAC's cascode and the clamp cell load `in` and `out`.

The drawn core is 277.9 x 63.5 um (17,656 um2); the kit's DRC finds no error in it and its LVS
matches cells/core.spice (signoff/core.toml). The two kit rules that the project measures itself
(`layout/rules.py`: LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2) hold on it.
The bias, DAC, comparator and clamp cells are not drawn.

Run: `.ci/run` on a clean clone of commit 0c526c8 with the shared documents beside it and an
empty HOME, 2026-12-24, 26 min 56 s while the power-up and calibration records ran beside it: 106
tests passed; `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, the extracted netlist,
core_bandwidth, the layout fault caught) and `signoff run signoff/poplar.toml` SIGNOFF OPEN (every
other binding and project row met, the three open rows on the list of open items; the five
planted faults caught). The commits after 0c526c8 change only documents, plots and records.

The open items, listed in signoff/pending with their best figures and attempts, are the wells'
forward bias on a 100 us supply ramp (between vdd = 0.40 and 0.50 V no switch on the supply
conducts while the loads' mirrors do), the shift of `ref` in overload at slow, and the modes
(high gain and power-down). doc/design_review.rst holds every case of the reviews with the row
or run that covers it, and doc/design-notes.md each design failure met.

Records outside CI, each written by `design/record.py` at a clean commit named in its header:
`doc/crossings.md` (`make crossings`: each block's shortest bench at the seven crossings, 98
runs; no row is missed there but the open ones and the stretch rows: at worst 80.52 dBOhm (ss with
bcs passives), 18.4 MHz (ss, 1.0 V, 85 C), a whole loop's margin of 51.8 degrees (ff with wcs
passives), a noise band of 4.91 pA/rtHz (tt with bcs passives), supply rejection of 33.8 dB to
100 kHz and 16.5 dB at 10 MHz (ss, 1.0 V, 85 C); the shift of `ref` in overload is over 3 mV at four
crossings, up to 6.4 mV at ss, 1.0 V, 85 C, and the wells' forward bias on 100 us ramps at five),
`doc/powerup.md` (`make powerup`: calibration after 1 us and 100 us supply ramps, rst_n 10 us
after the supply reaches 90 %, at the chain's codes or one LSB off on a boundary, at most 2.07 mV
of error; the 100 us forward-bias rows missed at typ and slow as in CI), `doc/calibration.md`
(`make calibration`: the search against the model fitted at typ, 384 dark currents, none failed)
and `doc/linearity.md` (`make linearity`: the DAC at every code). `doc/schematic.md` (`make
schematic`) was written on the design before the gate lines were rebuilt and is not rerun here.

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
  the open items. `design/`: a configuration outside CI for the crossings, power-up and the
  schematic's operating point (`tia_op`), and the script that records them.
- `doc/datasheet.md`: the datasheet, with its plots (`doc/plots.py`);
  `doc/design-notes.md`: each design failure met, with its cause and fix;
  `doc/design_review.rst`: each case of the design reviews, with the test or run that covers it.
