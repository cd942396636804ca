# poplar-sense

poplar-sense is a self-calibrating photodiode transimpedance front end on IHP SG13G2 (sg13_lv MOS,
rppd, cap_cmim) for the optical port of a low-power microcontroller: one supply of 1.0 to 1.32 V,
-40 to 85 C, a 2 pF photodiode with its cathode on vdd, 30 uA full scale, 20 MHz bandwidth. The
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
```

| block | file |
|---|---|
| TIA (body-driven composite cascode) and its 1:2 replica, drawn | `cells/core.spice`, `layout/core.py` |
| 6-bit current DAC and pedestal | `cells/dac.spice` |
| StrongARM comparator with clock gate and SR latch | `cells/comparator.spice` |
| bias: cascoded mirror, replica bias for vbp, shared gate and load lines, reference output | `cells/bias.spice` |
| top wiring (not a sign-off cell) | `cells/poplar.spice` |
| calibration search | `rtl/sar.sv` (and `rtl/sar_cosim.sv` for ngspice's d_cosim), `flow/` |
| behavioural model of the analog top and its fit | `model/poplar.va`, `model/fit.py` |

The technique is that of "Performance Evaluation of Gate-Driven and Body-Driven MOS-Based
Transimpedance Amplifiers", section 4.4 (the body-driven composite cascode); it is sized here
with the architecture's two-node model and the kit's PSP cards.

## Results

The TIA and its replica share one gate line and one load line, so the bias cell's noise is common
to `out` and `ref` and cancels in `out - ref`, the difference a user reads. The gate line is the
bias stack's own node, unfiltered and stiff (about 110 pF on it), so MB's gate-to-drain overlap
leaves no tail after a pulse. The core (TIA and replica) is drawn: every transistor row below
simulates the project's extracted netlist of it (Magic's extraction of build/layout/core.gds with
each device's fingers folded and the n-wells' junction capacitance added, by
layout/extracted.py), with the DAC, comparator and bias cell as schematics (estimated wire loads,
junction areas from the kit's models). signoff's own table labels such a mixed deck "schematic".
Figures are from `signoff run` in the CI run named under the tables. "Worst" is the worst corner
of typ (tt, 1.2 V, 27 C), slow (ss, 1.0 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C,
passives bcs); mismatch rows are over their samples. doc/datasheet.md gives more of them.

| row | limit | typ | worst (where) | from | status |
|---|---|---|---|---|---|
| transimpedance at 100 kHz (tia_ac) | >= 80 dBOhm | 81.8 | 80.8 (fast) | extracted | met |
| bandwidth, -3 dB (tia_ac) | >= 10 MHz | 20.1 | 20.1 (typ) | extracted | met |
| bandwidth, stretch | >= 20 MHz | 20.1 | 20.1 (typ) | extracted | met (stretch) |
| TIA loop phase margin, Cpd 0.5-3 pF (tia_loop) | >= 45 deg | 67.4 at 2 pF | 62.1 (slow, 0.5 pF) | extracted | met |
| replica loop phase margin (replica_loop) | >= 45 deg | 63.5 | 61.3 (slow) | extracted | met |
| input noise of out - ref at 1 MHz (tia_noise) | <= 5 pA/rtHz | 3.42 | 3.80 (fast) | extracted | met (stretch 3 missed) |
| forward bias, any body-driven junction (tia_fwd) | <= 0.35 V | 0.255 | 0.271 (slow) | extracted | met |
| DAC net sink at code 0 (dac) | <= -2 uA | -2.56 | -2.50 (slow) | schematic | met |
| DAC net sink at code 63 (dac) | >= 6 uA | 9.57 | 8.78 (slow) | schematic | met |
| whole circuit, 30 uA step / 30 uA (chain; chain_typ) | >= 10 kOhm | 12.4 | 11.2 (fast) | extracted | met |
| calibration error, 3 uA dark current (chain) | <= 20 mV | 0.36 | 1.20 (slow) | extracted | met |
| calibration error, 20 mismatch samples, slow, -40 and 85 C | <= 20 mV | - | 6.51 (-40 C, sample 9) | extracted | met |
| calibration time (chain) | <= 2 us | 1.42 | 1.42 (slow) | extracted | met |
| supply current after calibration, 1.2 V typ (chain) | <= 500 uA | 351 | - | extracted | met |
| offset before calibration (chain, reported only) | - | 68.3 mV | 75.3 mV (slow) | extracted | reported |
| start-up settling (startup) | <= 10 us | 4.91 | 5.74 (slow) | extracted | met |
| model bandwidth error (model) | <= 10 % | 0.23 | 0.44 (slow) | model against extracted | met |
| logic bench failures; unknown outputs after reset (sar_sim) | 0; 0 | 0; 0 | - | logic simulation | met |
| logic slack at 100 ns, 5 % derate; routing violations (sar_flow) | >= 0 ns; 0 | 0.118; 0 | hold, fast | routed logic | met |

The project's own rows (signoff/poplar.toml and signoff/core.toml), from the same run:

| row | limit | worst (where) | from | status |
|---|---|---|---|---|
| noise of out - ref, largest from 100 kHz to 10 MHz (tia_noise, noise_band) | <= 5 pA/rtHz | 4.78 (fast) | extracted | met |
| out 1 us after a 40 us, 30 uA pulse, from its level before (tia_pulse, pulse_memory) | <= 2.5 mV | 0.61 (slow) | extracted | met |
| whole loop's margin from 1 uA steps at 3 and 32 uA, Cpd 0.5-3 pF (tia_step, whole_loop_margin) | >= 45 deg | 53.0 (slow, 0.5 pF) | extracted | met |
| loop margin at full scale, Cpd 0.5-3 pF (tia_loop_fs, phase_margin_full_scale) | >= 45 deg | 54.6 (slow, 0.5 pF) | extracted | met |
| transimpedance kept, bandwidth kept, supply current kept (tia_ac, chain) | >= 80.5 dBOhm; >= 16.8 MHz; <= 413 uA | 80.8 (fast); 20.1 (typ); 351 | extracted | met |
| vdd - in after calibration, 30 uA pulse, 20 mismatch samples at slow | <= 0.35 V | 0.261 V (85 C, sample 6) | extracted | met |
| the same, 5 mismatch samples at fast | <= 0.35 V | 0.222 V (sample 1) | extracted | met |
| whole-circuit transimpedance, 20 mismatch samples at slow | >= 10 kOhm | 13.7 kOhm (-40 C, sample 9) | extracted | met |
| the same, 5 mismatch samples at fast | >= 10 kOhm | 11.2 kOhm (sample 2) | extracted | met |
| shift of `ref` under a 30 uA pulse (chain, reference_shift) | <= 3 mV | 2.04 mV (slow) | extracted | met |
| transimpedance over the last 2 uA of full scale, ss, 1.0 V, 85 C (tia_fwd) | >= 10 kOhm | 13.3 kOhm | extracted | met |
| the same, ff, 1.0 V, 85 C | >= 10 kOhm | 11.1 kOhm | extracted | met |
| comparator decision time, 1 mV | <= 10 ns | 6.3 ns (slow) | schematic | met |
| comparator wrong decisions | 0 | 0 | schematic | met |
| comparator input error at the strobe | <= 2 mV | 0.24 mV (slow) | schematic | met |
| fitted model's own bandwidth (model, model_own_bandwidth) | >= 10 MHz | 20.1 MHz (typ) | model | met |
| the search against the model, calibrations failed (model, search_model_failures) | 0 | 0 of 9 | model | met |
| bandwidth, signoff/core.toml on the core alone (tia_ac) | >= 10 MHz | 20.1 MHz (typ) | extracted | met |

The margins that are thin: the noise band has 4 % at fast (4.81 pA at ff, 1.0 V, 85 C in
`make crossings`), the transimpedance 0.3 dB over the project's own 80.5 dBOhm at fast, and the
whole loop's margin of 53 degrees misses the aim of 55. The noise stretch row (3 pA/rtHz at 1 MHz)
is missed at typ and fast, on out - ref.

The drawn core is 277.9 x 63.5 um (17,656 um2); the kit's DRC finds no error in it and its LVS
matches cells/core.spice (signoff/core.toml). The two kit rules that the project measures itself
(`layout/rules.py`: LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2) hold on it.

Run: `.ci/run` on a clean clone of commit c9b00dc with the shared documents beside it and an
empty HOME, 2026-12-24, 11 min 42 s: 78 tests passed; `signoff run signoff/core.toml` ended
SIGNOFF PASS (DRC, LVS, the extracted netlist, core_bandwidth, the layout fault caught) and
`signoff run signoff/poplar.toml` SIGNOFF PASS (every binding row and every project row met; the
two circuit faults of the cells and the top wiring, the model's fault and the logic's fault
caught). The commits after c9b00dc change only documents, plots and records.

The cases still open, listed in signoff/pending, are the wells' forward bias at power-up, supply
rejection, overload, the logic's clock after done, the model away from its fit point and the modes
(doc/design_review.rst).

Records outside CI, on the same design, each written by `design/record.py` at commit 466402f:
`doc/crossings.md` (`make crossings`: each block's shortest bench at the seven crossings, 84 runs,
no row missed; at worst 80.52 dBOhm (ss with bcs passives), 18.7 MHz (ss, 1.0 V, 85 C), a whole
loop's margin of 51.8 degrees (ff with wcs passives, 0.5 pF) and a noise band of 4.92 pA/rtHz (tt
with bcs passives), so the 20 MHz stretch holds at the three corners only), `doc/powerup.md` (`make
powerup`: calibration after 1 us and 100 us supply ramps, rst_n 10 us after the supply reaches
90 %, the chain's codes and at most 2.04 mV of error) and `doc/linearity.md` (`make linearity`:
the DAC at every code). `doc/schematic.md` (`make schematic`) and `doc/calibration.md` (`make
calibration`) were written on the design before the gate lines were rebuilt and are not rerun
here.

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
