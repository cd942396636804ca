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
  in ─────┴──────────────┴────────┬──── wells ──┤ MA/MB body-driven       ├─┴── out ──┐
                                  │             │ composite cascode TIA ──┘           │
            DAC: 63 x 196 nA steered nMOS sinks                               ┌───────┴────┐
                                  ▲             replica TIA 1:4 (input open) ─┤ StrongARM  ├── cmp
                                  │ code[5:0]                        ref ─────┤ + SR latch │
                       ┌──────────┴──────────┐                                └─────▲──────┘
      clk, rst_n ─────►│ search (rtl/sar.sv) │◄── cmp                   en ─────────┘
                       └───── done, en ──────┘
 ibias (10 uA) ──► bias: cascoded mirror, replica bias for vbp (well level vdd - 0.2 V),
                   filtered vbp and vbn (bypassed while rst_n is low), DAC and pedestal references
```

| block | file |
|---|---|
| TIA (body-driven composite cascode) and its 1:4 replica, drawn | `cells/core.spice`, `layout/core.py` |
| 6-bit current DAC and pedestal | `cells/dac.spice` |
| StrongARM comparator with clock gate and SR latch | `cells/comparator.spice` |
| bias: cascoded mirror, replica bias for vbp, filters | `cells/bias.spice` |
| top wiring (not a sign-off cell) | `cells/poplar.spice` |
| calibration search | `rtl/sar.sv` (and `rtl/sar_cosim.sv` for ngspice's d_cosim), `flow/` |
| behavioural model of the analog top and its fit | `model/poplar.va`, `model/fit.py` |

The technique is that of "Performance Evaluation of Gate-Driven and Body-Driven MOS-Based
Transimpedance Amplifiers", section 4.4 (the body-driven composite cascode); it is sized here
with the architecture's two-node model and the kit's PSP cards.

## Results

The core (TIA and replica) is drawn: every transistor row below simulates the project's extracted
netlist of it (Magic's extraction of build/layout/core.gds with each device's fingers folded and
the n-wells' junction capacitance added, by layout/extracted.py), with the DAC, comparator and bias
cell as schematics (estimated wire loads, junction areas from the kit's models). signoff's own
table labels such a mixed deck "schematic". Figures are from `signoff run` in the CI run named
under the tables. "Worst" is the worst corner of typ (tt, 1.2 V, 27 C), slow (ss, 1.0 V, -40 C,
passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs); mismatch rows are over their samples.
doc/datasheet.md sets these beside the schematic's figures.

| row | limit | typ | worst (where) | from | status |
|---|---|---|---|---|---|
| transimpedance at 100 kHz (tia_ac) | >= 80 dBOhm | 82.3 | 81.3 (fast) | extracted | met |
| bandwidth, -3 dB (tia_ac) | >= 10 MHz | 17.4 | 16.8 (fast) | extracted | met |
| bandwidth, stretch | >= 20 MHz | 17.4 | 16.8 (fast) | extracted | missed (stretch, gates nothing) |
| TIA loop phase margin, Cpd 0.5-3 pF (tia_loop) | >= 45 deg | 75.4 at 2 pF | 65.7 (slow, 0.5 pF) | extracted | met |
| replica loop phase margin (replica_loop) | >= 45 deg | 62.9 | 55.8 (slow) | extracted | met |
| input noise at 1 MHz (tia_noise) | <= 5 pA/rtHz | 2.01 | 2.21 (fast) | extracted | met (stretch 3 met too) |
| forward bias, any body-driven junction (tia_fwd) | <= 0.35 V | 0.205 | 0.218 (slow) | extracted | met |
| DAC net sink at code 0 (dac) | <= -2 uA | -2.56 | -2.50 (slow) | schematic | met |
| DAC net sink at code 63 (dac) | >= 6 uA | 9.81 | 8.84 (slow) | schematic | met |
| whole circuit, 30 uA step / 30 uA (chain; chain_typ) | >= 10 kOhm | 13.4 | 12.1 (fast) | extracted | met |
| calibration error, 3 uA dark current (chain) | <= 20 mV | 1.57 | 1.57 (typ) | extracted | met |
| calibration error, 20 mismatch samples, slow, -40 and 85 C | <= 20 mV | - | 5.93 (85 C, sample 5) | extracted | met |
| calibration time (chain) | <= 2 us | 1.42 | 1.42 (slow) | extracted | met |
| supply current after calibration, 1.2 V typ (chain) | <= 500 uA | 413 | - | extracted | met |
| offset before calibration (chain, reported only) | - | 75.3 mV | 84.9 mV (slow) | extracted | reported |
| start-up settling (startup) | <= 10 us | 1.36 | 5.79 (slow) | extracted | met |
| model bandwidth error (model) | <= 10 % | 0.13 | 0.46 (fast) | model against extracted | met |
| logic bench failures; unknown outputs after reset (sar_sim) | 0; 0 | 0; 0 | - | logic simulation | met |
| logic slack at 100 ns, 5 % derate; routing violations (sar_flow) | >= 0 ns; 0 | 0.118; 0 | hold, fast | routed logic | met |

The project's own rows (signoff/poplar.toml and signoff/core.toml), from the same run:

| row | limit | worst (where) | from | status |
|---|---|---|---|---|
| vdd - in after calibration, 30 uA pulse, 20 mismatch samples at slow | <= 0.35 V | 0.243 V (85 C, sample 7) | extracted | met |
| the same, 5 mismatch samples at fast | <= 0.35 V | 0.198 V (sample 3) | extracted | met |
| whole-circuit transimpedance, 20 mismatch samples at slow | >= 10 kOhm | 15.0 kOhm (-40 C, sample 10) | extracted | met |
| the same, 5 mismatch samples at fast | >= 10 kOhm | 12.0 kOhm (sample 2) | extracted | met |
| shift of `ref` under a 30 uA pulse (chain, reference_shift) | <= 3 mV | 1.37 mV (slow) | extracted | met |
| transimpedance over the last 2 uA of full scale, ss, 1.0 V, 85 C (tia_fwd) | >= 10 kOhm | 14.7 kOhm | extracted | met |
| the same, ff, 1.0 V, 85 C | >= 10 kOhm | 12.4 kOhm | extracted | met |
| comparator decision time, 1 mV | <= 10 ns | 6.3 ns (slow) | schematic | met |
| comparator wrong decisions | 0 | 0 | schematic | met |
| comparator input error at the strobe | <= 2 mV | 0.24 mV (slow) | schematic | met |
| fitted model's own bandwidth (model, model_own_bandwidth) | >= 10 MHz | 16.9 MHz (fast) | model | met |
| the search against the model, calibrations failed (search_model) | 0 | 0 of 9 | model | met |
| bandwidth, signoff/core.toml on the core alone (tia_ac) | >= 10 MHz | 16.8 MHz (fast) | extracted | met |

The drawn core is 256.8 x 67.5 um (17,347 um2); the kit's DRC finds no error in it and its LVS
matches cells/core.spice (signoff/core.toml). The two kit rules that the project measures itself
(`layout/rules.py`: LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2) hold on it.

Run: `.ci/run` on a clean clone of commit 0c02a56 with the shared documents beside it and an
empty HOME, 2026-12-24, 8 min 42 s: 72 tests passed; `signoff run signoff/core.toml` ended
SIGNOFF PASS (DRC, LVS, the extracted netlist, core_bandwidth, the layout fault caught) and
`signoff run signoff/poplar.toml` SIGNOFF PASS (every binding row met; the circuit fault, the
model's fault and the logic's fault caught). The supply current counts the analog blocks and the
logic's output buffers; the logic itself adds about 15 uA at typ by the flow's power report
(doc/datasheet.md). The commits after 0c02a56 change only comments and documents.

Records outside CI, on the same design, each written by `design/record.py` with its commit:
`doc/crossings.md` (`make crossings`: each block's shortest bench at the crossings),
`doc/powerup.md` (`make powerup`: calibration after 1 us and 100 us supply ramps, rst_n 10 us
after the supply reaches 90 %), `doc/schematic.md` (`make schematic`: the core as its schematic),
`doc/linearity.md` (`make linearity`: the DAC at every code) and `doc/calibration.md` (`make
calibration`: the search against the model over a 40 nA sweep of dark current, one miss at an
exact code boundary, listed in doc/design-notes.md).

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
