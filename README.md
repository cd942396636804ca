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
          │ photodiode   │ pedestal (2.5 uA)    ┌── Rf (rppd), Cf (cmim) ─┐ │
          ▼ (2 pF)       ▼                      │                         │ │
  in ─────┴──────────────┴────────┬──── wells ──┤ MA/MB body-driven       ├─┴── out ──┐
                                  │             │ composite cascode TIA ──┘           │
            DAC: 63 x 156 nA steered nMOS sinks                               ┌───────┴────┐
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
| TIA (body-driven composite cascode) and its 1:4 replica | `cells/core.spice` |
| 6-bit current DAC and pedestal | `cells/dac.spice` |
| StrongARM comparator with clock gate and SR latch | `cells/comparator.spice` |
| bias: cascoded mirror, replica bias for vbp, filters | `cells/bias.spice` |
| top wiring (not a sign-off cell) | `cells/poplar.spice` |
| calibration search | `rtl/sar.sv` (and `rtl/sar_cosim.sv` for ngspice's d_cosim) |

The technique is that of "Performance Evaluation of Gate-Driven and Body-Driven MOS-Based
Transimpedance Amplifiers", section 4.4 (the body-driven composite cascode); it is sized here
with the architecture's two-node model and the kit's PSP cards.

## Results

Every figure below is from the schematic (no block is drawn yet: estimated wire loads and well
parasitics, junction areas from the kit's models), from the `signoff run signoff/poplar.toml` of
the CI run named under the table. "Worst" is the worst corner of typ (tt, 1.2 V, 27 C), slow (ss,
1.0 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs); mismatch rows are over
their samples.

| row | limit | typ | worst (where) | status |
|---|---|---|---|---|
| transimpedance at 100 kHz (tia_ac) | >= 80 dBOhm | 81.5 | 80.6 (fast) | met, schematic |
| bandwidth, -3 dB (tia_ac) | >= 10 MHz | 11.4 | 11.4 (typ) | met, schematic |
| bandwidth, stretch | >= 20 MHz | 11.4 | 11.4 (typ) | missed (stretch, gates nothing) |
| TIA loop phase margin, Cpd 0.5-3 pF (tia_loop) | >= 45 deg | 93.5 at 2 pF | 91.1 (slow, 2 pF) | met, schematic |
| replica loop phase margin (replica_loop) | >= 45 deg | 64.9 | 60.0 (slow) | met, schematic |
| input noise at 1 MHz (tia_noise) | <= 5 pA/rtHz | 2.19 | 2.42 (fast) | met, schematic (stretch 3 met too) |
| forward bias, any body-driven junction (tia_fwd) | <= 0.35 V | 0.211 | 0.222 (slow) | met, schematic |
| DAC net sink at code 0 (dac) | <= -2 uA | -2.56 | -2.50 (slow) | met, schematic |
| DAC net sink at code 63 (dac) | >= 6 uA | 9.81 | 8.84 (slow) | met, schematic |
| whole circuit, 30 uA step / 30 uA (chain; chain_typ) | >= 10 kOhm | 12.2 | 11.0 (fast) | met, schematic |
| calibration error, 3 uA dark current (chain) | <= 20 mV | 0.57 | 1.35 (slow) | met, schematic |
| calibration error, 20 mismatch samples, slow, -40 and 85 C | <= 20 mV | - | 4.24 (slow, -40 C, sample 8) | met, schematic |
| calibration time (chain) | <= 2 us | 1.42 | 1.42 (slow) | met, schematic |
| supply current after calibration, 1.2 V typ (chain) | <= 500 uA | 406 | - | met, schematic |
| offset before calibration (chain, reported only) | - | 72.6 mV | 81.9 mV (slow) | reported |
| start-up settling (startup) | <= 10 us | 0.88 | 2.80 (slow) | met, schematic |
| logic bench failures; unknown outputs after reset (sar_sim) | 0; 0 | 0; 0 | - | met (logic simulation) |
| model bandwidth error (model) | <= 10 % | - | - | not built yet (pending) |
| logic slack; routing violations (sar_flow) | >= 0 ns; 0 | - | - | not built yet (pending) |

The project's own rows (signoff/poplar.toml), from the same run:

| row | limit | worst (where) | status |
|---|---|---|---|
| vdd - in after calibration, 30 uA pulse, 20 mismatch samples at slow | <= 0.35 V | 0.251 V (-40 C, sample 9) | met, schematic |
| the same, 5 mismatch samples at fast | <= 0.35 V | 0.195 V (sample 3) | met, schematic |
| whole-circuit transimpedance, 20 mismatch samples at slow | >= 10 kOhm | 13.5 kOhm (-40 C, sample 7) | met, schematic |
| the same, 5 mismatch samples at fast | >= 10 kOhm | 10.99 kOhm (sample 4) | met, schematic |
| comparator decision time, 1 mV | <= 10 ns | 6.3 ns (slow) | met, schematic |
| comparator wrong decisions | 0 | 0 | met, schematic |
| comparator input error at the strobe | <= 2 mV | 0.24 mV (slow) | met, schematic |

Run: `.ci/run` on a clean clone of commit 705ca7d with the shared documents beside it and an
empty HOME, 2026-12-23; `signoff run signoff/poplar.toml` ended SIGNOFF OPEN (24 of 27 rows met;
the three open rows are in `signoff/pending`). The same script on a clone with nothing beside it
also ended SIGNOFF OPEN (there the lock comparison is not applicable). Supply current counts the
analog blocks and the logic's output buffers; the logic's own power is to come from the flow.

## Using it

Two commands, from the root of a clone, do all set-up on a fresh machine of the project's kind
(ngspice, Verilator, Icarus, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff` on PATH):

    make chain     # set-up, then the whole circuit at typical: calibration from reset, then a 30 uA step
    make test      # set-up, then the measurement tests, `signoff run` on each configuration, and the open items

`make chain` prints the code the search found, the calibration time and error, the offset before
calibration, the supply current and the transimpedance of the 30 uA step (`chain typ: code=...`).
`make test` is what CI (`.ci/run`) calls, after installing what the project uses.

The project needs `signoff`, its sign-off tool: `signoff run` judges every configuration in
`signoff/` against the specification's locked limits (`signoff/poplar.limits.toml`, a copy that
only the specification's owner changes). Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints.

## Layout of the repository

- `cells/`: the blocks, hand-written SPICE subcircuits with the reason for each size beside it.
- `benches/`: plain ngspice decks, one a bench (`fixture.inc`, `search.ctl` and `injection.ctl` are shared by the
  small-signal decks: the fixture, the search for the DAC code that cancels the dark current, and
  the double injection of the two loop benches).
- `meas/`: the figures that `.meas` can't give (bandwidth, phase margin by double injection, noise
  contributors, forward bias, settling, the chain's figures), in Python with numpy.
- `rtl/`: the search; `tests/`: the measurement tests (pytest) and the logic's benches (Icarus).
- `signoff/`: the sign-off configuration, the locked limits, and the open items.
- `docs/design-notes.md`: each design failure met, with its cause and fix;
  `docs/review.md`: each finding of the design reviews, with the test or run that shows it.
