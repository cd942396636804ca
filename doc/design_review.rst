Design review
=============

Each case found by the reviews of the plan and of the first landing, with its severity, the fix
(or the reason for none) and the test or run that covers it. Severity is *high* where a row
would be missed at some corner, *medium* where a margin or a check was lost, and *low* where
only a record or a figure's honesty was at stake. Figures are from the runs named in the README's
results table unless a case names another.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - R1
     - Transimpedance omitted the feed-forward term 1/gmb, and the kit's body factor is small
       (gmb/gm about 0.1 to 0.13), so a small branch gives under 80 dBOhm.
     - high
     - TIA branch about 265 uA (gmb of MA and MB together about 2.1 mS at typ), Rf 60 squares
       of rppd.
     - tia_ac at every corner (row transimpedance); tia_op prints Id, gm and gmb of MA and MB
       from a schematic run (``make crossings`` records it).
   * - R2
     - A bias filter slow enough for the noise budget settles over the start-up row, and a
       reset released during settling locks a wrong code.
     - high
     - Kit-MOS switches short the vbn and vbn_dac filter resistors while rst_n is low (vbp has
       no filter since the gate lines were shared). The datasheet states the earliest rst_n
       rise.
     - startup at every corner (row startup); ``make powerup`` (1 us and 100 us ramps, rst_n
       at its earliest allowed rise, three corners), recorded in doc/powerup.md.
   * - R3
     - Bias-line noise reaches the input multiplied by gm/gmb, and vbn was unfiltered.
     - medium
     - Later (S9, Q3): TIA and replica share one gate line and one load line, so the bias
       cell's noise is common to out and ref; vbn and vbn_dac are filtered (1 MOhm and 10 or
       15 pF).
     - tia_noise at every corner on out - ref (rows noise and noise_band), which prints the
       largest contributors at 1 MHz and 100 kHz.
   * - R4
     - A bias diode like MA gives no usable rest point, and a ratio bias gives a
       temperature-proportional one.
     - high
     - Replica bias: a 1:20 diode-connected MA/MB stack with its well held at
       vdd - 10 uA x 20 kOhm.
     - tia_fwd at every corner (row forward_bias; vfwd_rest_v) and at the crossings.
   * - R5
     - Full-scale headroom at slow and hot: the cascode load leaves saturation.
     - high
     - Weak-inversion cascode load, Vf held by R4. See also S6.
     - project rows full_scale_slow_hot and full_scale_fast_low (tia_fwd zt_top_kohm).
   * - R6
     - DAC range margin and pedestal headroom.
     - medium
     - Pedestal reference at the pedestal's own Vsd; range centred on about -2.5 to +9.8 uA.
     - dac at every corner (rows dac_low and dac_high) and at the crossings.
   * - R7
     - One clock a bit leaves no settling time.
     - high
     - Code at edge k, strobe from edge k+1, cmp taken at the falling edge after: two clocks
       a bit.
     - sar_sim checks the order of code change, strobe and capture; chain at every corner
       (rows cal_time and cal_error).
   * - R8
     - Cf too small for 45 degrees (checked with the two-node model, partly rejected).
     - low
     - The two-node model; the loop benches choose Cf. Later (S7): a cmim Cf of 4 x 4 um beside
       MB's drain-to-well junction.
     - tia_loop at Cpd 0.5, 1, 2 and 3 pF and replica_loop, every corner (rows phase_margin,
       replica_phase_margin); tia_step and tia_loop_fs (rows whole_loop_margin,
       phase_margin_full_scale).
   * - R9
     - Small-signal benches without the dark current put `out` off `in`.
     - medium
     - Every bench applies 3 uA with the DAC at the cancelling code (benches/search.ctl).
     - the bench decks; tia_ac prints out_minus_in_v.
   * - R10
     - CI time of the chain.
     - medium
     - The chain starts from its operating point; rst_n rises at 1 us; the run ends at 4.1 us.
     - CI's wall time on a clean clone (README).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - S1
     - Mismatch in the vbp replica bias moves `in` by the threshold difference times gm/gmb,
       and TIA and replica move together, so calibration hides it.
     - high
     - The chain prints the largest vdd - in after calibration and the transimpedance in
       every sample.
     - project rows forward_bias_mismatch, transimpedance_mismatch (slow, -40 and 85 C) and
       their _fast twins.
   * - S2
     - The n-well carries the signal, but its series resistance and substrate capacitance were
       in no netlist.
     - medium
     - Each unit well is tapped to `in` along both long sides; the extracted netlist adds each
       drawn well's junction capacitance (P1).
     - the layout (layout/core.py) and the well resistance estimate in doc/design-notes.md;
       tia_ac and tia_loop on the extracted core.
   * - S3
     - The core's ports gave the loop benches nowhere to break the loop.
     - medium
     - Ports fb and fb_r; the top level joins them to out and ref.
     - tia_loop and replica_loop inject at fb and fb_r.
   * - S4
     - The reference moved with the signal: a 30 uA pulse moved `ref` by 23 to 38 mV, because
       TIA and replica shared vbp behind its filter and the TIA pair coupled `in` onto it.
     - high
     - The replica had bias lines of its own; vbnc, which MC's gate-to-drain capacitance pulls,
       has 10 pF to vss. Later (S9): the gate and load lines are shared again, unfiltered and
       stiff, with about 110 pF on vbp, 20 pF on ref and wl bypassed.
     - project row reference_shift (chain.ref_shift_mv at most 3 mV, every corner).
   * - S5
     - No room for extraction in bandwidth (11.4 MHz at typ) and almost none in
       transimpedance (80.32 dBOhm at tt with bcs passives).
     - high
     - The loop gain was held down by vbp, which MB's gate-to-drain capacitance pulled
       against its 10 pF filter capacitor. vbp got 30 pF and, later (S15), no filter at all.
     - tia_ac and tia_loop on the extracted core at every corner; the crossings record.
   * - S6
     - The load left saturation at full scale, slow and hot (load margin -101 mV).
     - medium
     - Not mended: lowering vbnc moved the well level and the forward bias with it. The load
       still leaves saturation at ss, 1.0 V, 85 C (tia_op: load margin -110 mV at full
       scale), but the cost is small: the transimpedance over the last 2 uA of the range is
       14.7 kOhm against 15.5 kOhm over the whole range. Kept as project rows that read only
       ports.
     - project rows full_scale_slow_hot and full_scale_fast_low; tia_op's load_margin_fs_mv
       in the crossings record.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - P1
     - The kit's Magic extraction carries no n-well capacitance, so the extracted bandwidth
       would read high.
     - high
     - Sign-off on the project's own netlist: layout/extracted.py adds each drawn well's
       junction capacitance (zero bias, the kit's ddnwpsub card) from the GDS.
     - tests/test_extracted.py (known answers); tia_ac on the extracted core.
   * - P2
     - Judged decks probed devices and nets that the extracted core does not have.
     - high
     - No device probes in judged decks (the operating point moved to tia_op, run on the
       schematic outside CI); posts read only ports and nets labelled in the core's top cell.
     - CI on the extracted core.
   * - P3
     - A model fault aimed at the model-against-transistor error can't be caught.
     - medium
     - A project row on the fitted model's own bandwidth, model_own_bandwidth (at least
       10 MHz, every corner), and the planted circuit fault aimed at it.
     - fault well_level_short (the well-level resistor typed 9.6 squares for 96): the wells rest
       0.06 V below vdd, the model refits to about 4 MHz and model_own_bandwidth fails while
       model_bandwidth still holds. It replaced a fault on the vbp filter capacitor when that
       filter was removed.
   * - P4
     - Magic's netlist keeps every finger as its own instance, which doubles each run.
     - medium
     - layout/extracted.py folds each device's fingers into one instance with ng and summed
       junction areas.
     - tests/test_extracted.py; CI's wall time.

Review of the drawn core, the model and the flow
------------------------------------------------

Cases found by running the whole circuit beyond its rows, on the extracted core of 009b850.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - S7
     - The loop was measured without its compensation and the feedback had no capacitor:
       MB's drain-to-well junction compensated the loop, and the break at fb left it closed
       (71.9 degrees at the break against a 5.5 % overshoot of a 1 uA step).
     - medium
     - A cmim Cf (4 x 4 um) between fb and `in`; the whole loop judged from the overshoot of
       1 uA steps at 3 and 32 uA, converted to the margin of a two-pole loop that overshoots
       as much, and the break at fb judged at full scale too.
     - project rows whole_loop_margin (tia_step) and phase_margin_full_scale (tia_loop_fs),
       at least 45 degrees at 0.5, 1, 2 and 3 pF, every corner; tests/test_meas.py checks the
       conversion on known second-order steps and loops.
   * - S9
     - Noise below 1 MHz: 5.95 pA/rtHz at 100 kHz and 36 at 10 kHz at `out`, from the 1 MOhm
       filter resistors, the DAC's reference and the vbp replica stack; read against ref, 7.0
       at 1 MHz and 18.7 at 10 MHz (Q3).
     - high
     - Gate and load lines shared by the TIA and its replica (the bias cell's noise common to
       out and ref), a 1:2 replica, MA at 0.2 um, 20 pF on ref, the DAC reference filtered,
       the gate line's MOS capacitors at L = 2 um.
     - project row noise_band (tia_noise.in_band_pa at most 5 pA/rtHz from 100 kHz to 10 MHz,
       out - ref, every corner); row noise on out - ref; fault replica_load_gate.
   * - S10
     - Pulse memory through vbp: a 30 uA step pulled vbp through MB's gate-to-drain overlap
       against 1 MOhm, and out carried 3 % of the step for 30 us (7.0 / 8.5 / 5.4 mV 1 us after
       a 40 us pulse).
     - high
     - vbp unfiltered on the bias stack, so it recovers within about 0.3 us.
     - project row pulse_memory (tia_pulse.memory_mv at most 2.5 mV, every corner).
   * - S13
     - The comparator stayed on `out` after calibration (216 fF), and at slow full scale its
       switch opened by itself and later dumped its charge.
     - medium
     - The sampling switch on out opens while en is low (6.6 fF on out). The one on ref stays
       closed: opened, its stale capacitor put ref 12 mV off at the first strobe and the chain
       ended 4 codes wrong.
     - comparator bench figure cin_off_ff; tia_ac and the chain's pulse at every corner.
   * - S15
     - The bandwidth was set by damping, not by current: MB's gate-to-drain overlap against
       vbp's filter lowered the output resistance, and the pedestal sat in triode at fast.
     - medium
     - vbp unfiltered and stiff, the wells' level 50 mV higher (96 squares), the TIA at 0.75
       of its current, Rf 56 squares: 20.10 MHz at worst, 80.81 dBOhm, 346 uA at typ.
     - project rows transimpedance_kept (80.5 dBOhm), bandwidth_kept (16.8 MHz) and
       supply_current_kept (413 uA); stretch row bandwidth_stretch; ``make crossings``.
   * - S8
     - The input wells forward-biased at power-up (0.82 V at slow for about 2 us): the gate line
       starts at vdd with the supply, so the pair is off while the loads pull out down and Rf
       pulls the wells after it.
     - high
     - A clamp cell: pMOS switches hold out and ref at vdd while rst_n is low, the wells follow
       through Rf, and after rst_n rises the loops settle from the reverse-biased side. Open at
       100 us ramps: between vdd = 0.40 and 0.50 V no switch on the supply conducts while the
       loads' mirrors do (0.476 V at slow, 0.370 V at typ), after six recorded attempts.
     - project rows startup_forward_bias (start-up, rst_n low) and powerup_forward_bias (the
       search after rst_n's earliest rise), 1 us and 100 us ramps, every corner; the 100 us
       misses are listed in signoff/pending.
   * - S11
     - Supply rejection of out - ref: 33 dB at 1 kHz (29 at slow) and 9 dB at 10 MHz. At low
       frequency the DAC's reference followed vdd (fed from the mirror's uncascoded node); at 10
       MHz `in` follows vdd and the wells' 0.4 pF to vss draws j w C v through Rf.
     - medium
     - The DAC reference from the pedestal's cascoded units; one cascode shared by the DAC's on
       bits on a ground-referenced gate line, and a cmim from vdd to its source (10 kOhm in
       series) that returns the wells' current: at least 46.1 dB from 1 kHz to 100 kHz and 21.2
       dB at 10 MHz over the corners and 0.5 to 3 pF.
     - project rows supply_rejection_low and supply_rejection_10m (supply bench, cathode on vdd,
       0.5, 2 and 3 pF, every corner); fault feedforward_return.
   * - S12
     - Overload: a 100 uA pulse drove out into the load's triode and the wells above vdd, and
       both kicked the shared lines: ref moved 14.5 mV at typ and 17.5 mV at slow.
     - medium
     - An nMOS in the clamp cell from `in` to `out`, its gate a diode copy's level above a rppd
       drop below vdd, carries the current beyond full scale: 2.1 mV at typ, 1.6 at fast. Open
       at slow (6.0 mV): full scale leaves out about 90 mV above the load's floor.
     - project rows overload_reference_shift and overload_recovery (tia_overload, every
       corner); the slow miss is listed in signoff/pending.
   * - S14
     - The logic's clock ran on after done (about 11.6 uA), and the datasheet's logic current had
       no run behind it.
     - medium
     - Two kit clock gates in a row: after done the clock stops at the first, and while rst_n
       is low it reaches only the reset synchroniser. The flow prints the logic's power at the
       kit's typical Liberty: 19.2 uW searching, 0.22 uW after done.
     - project row logic_idle_power (sar_flow.logic_idle_uw at most 0.6 uW); the Icarus benches
       count gated clock edges in reset and after done (sar_sim.failures).
   * - S16
     - The model was true only where it was fitted (white noise, one bandwidth for every
       photodiode, no clipping).
     - medium
     - A model of the stage's two-node equations with the photodiode as the bench's capacitor,
       noise with white, flicker and the rise above the loop's bandwidth, out's floor and the
       overload clamp; the search runs in the model bench on the parameters it has just fitted.
     - project rows model_bandwidth_low_cpd, model_bandwidth_high_cpd, model_noise_100k,
       model_noise_10m (each at most 10 %, every corner) and search_model_failures; fault
       well_level_short.

Review of the plan for the gate lines, the edges and the modes
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - Q3
     - The output a user reads had no noise row, and the replica sat on the bias stack's own
       node and on ibias.
     - high
     - The noise rows are taken on out - ref; the replica shares the TIA's lines (S9).
     - rows noise and noise_band; fault replica_load_gate (the replica's load gate on ibias
       again: 6.8 / 5.7 / 7.7 pA/rtHz, caught at every corner).
   * - Q5
     - 20 MHz sized before its judge existed, on a margin read at the break only.
     - medium
     - The whole-loop and noise benches came first and the sizing followed; the bar is 45
       degrees on the whole loop at rest and at full scale.
     - row whole_loop_margin: 53.0 degrees at worst with the 20 MHz core (the aim of 55 is
       missed, recorded in doc/design-notes.md).
   * - Q2
     - Power-down with a clock gated by done alone: the wake sequence holds rst_n low and the
       gate opens again.
     - medium
     - The clock reaches only the reset synchroniser while rst_n is low (1.93 uW at typ by
       OpenSTA), which power-down, not yet built, must stop as well.
     - sar_sim counts gated clock edges in reset; logic_idle_power; the modes are listed in
       signoff/pending.
   * - Q4
     - Supply rejection was thought to hold for 2 pF only, the photodiode's cathode on vdd
       injecting j w Cpd v.
     - medium
     - Found reversed: the input stage is referred to vdd, so `in` follows vdd and a cathode on
       vdd sees no signal across the photodiode (out - ref rejects vdd alike at 0.5, 2 and 3
       pF). A cathode on a quiet node sees the whole of vdd and adds j w Cpd v times the
       transimpedance, which no circuit on the chip can cancel for every photodiode (-3.7 to
       -7.8 dB at 10 MHz for 2 and 3 pF, reported by the supply bench). The datasheet states it.
     - supply bench: rows with the cathode on vdd; the quiet-cathode figures are reported.
   * - Q1
     - A search wholly in high gain leaves the stack's range.
     - medium
     - Not yet built (the modes follow).
     - listed in signoff/pending.

Review of the gate lines' change
--------------------------------

One reviewer with no part in the change, by reading it against the specification and by runs
on a copy (start-up and power-up with the DAC reference saved, noise at the crossings with
mismatch draws, the chain at five corners, the reference shift at slow and hot).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - V1
     - The DAC reference's filter was not bypassed at slow (a lone nMOS at mid-supply): a
       power-up calibration at the earliest rst_n rise ended at code 46 where the chain finds
       30, 40 mV off once the filter settled.
     - high
     - A bypass of both halves and 5 uA into 32 diode copies, so the filter charges within
       the start-up time.
     - startup watches vbn_dac (row startup, 4.9 to 5.7 us); ``make powerup`` ends at the
       chain's codes at every corner and crossing.
   * - V2
     - The noise band had 1 to 2 % of margin, 5.02 pA/rtHz at ff, 1.0 V, 85 C in two mismatch
       draws.
     - medium
     - The gate line's capacitors at L = 2 um (their channel noise was 1.85 pA at 10 MHz).
       With the 20 MHz core the band is 4.78 pA at fast and 4.81 at ff, 1.0 V, 85 C, still
       thin; mismatch draws of the noise are not run in CI.
     - row noise_band; ``make crossings``.
   * - V3
     - The sampling capacitor on out is stale at the first strobe after power-up (5.5 mV at
       the MSB strobe at slow).
     - low
     - None: the error reaches only a decision within two LSB of the MSB's boundary, which
       leaves the code at most two LSB (5 mV at out) off, inside the 20 mV row.
     - ``make powerup`` (errors under 2.5 mV at every corner and crossing).
   * - V4
     - `in` stays forward-biased longer at power-up (2.4 us above 0.35 V at slow), vbp
       carrying more capacitance.
     - low
     - Part of S8.
     - rows startup_forward_bias and powerup_forward_bias.
   * - V5
     - Comments and fault patches out of date (the wells' level, patches that no longer
       applied, the datasheet's filtered vbp, the noise stretch row missed but not stated).
     - low
     - Corrected: comments, regenerated patches, the datasheet and this table.
     - the planted faults caught in the sign-off run; the datasheet's tables.

Review of the clamps
--------------------

One reviewer with no part in the clamps read the plan (a switch on each well while rst_n is low,
a threshold clamp from `in` to `out`, per-bit DAC cascodes, the clock gates) against the cells and
ran it on copies. The clamp was then changed for C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - C1
     - Released from wells held at vdd, the loops start 0.7 V from their rest: vdd - in_r
       reached 0.51 to 0.55 V for 0.1 us after rst_n rose, and at slow `ref` was still 7.7 mV
       off at the MSB strobe, which put the code at 32 instead of 30.
     - high
     - The switches hold out and ref at vdd instead, so the loops settle from the
       reverse-biased side: the power-up bench ends at the chain's codes and the wells do not
       pass their rest level after the rise.
     - row powerup_forward_bias (1 us ramps met); powerup err_mv; chain cal_error and the
       mismatch rows.
   * - C2
     - The switches cannot hold the wells early in a slow ramp (0.475 V at slow, 0.378 V at typ
       for 100 us ramps), with a bench source of ibias that rose above vdd.
     - high
     - The benches' ibias runs out of compliance at vdd. Holding out and ref, widening the
       switches, pulling the gate line down and holding the loads' cascodes off were tried and
       recorded; none holds between vdd = 0.40 and 0.50 V. Open.
     - rows startup_forward_bias and powerup_forward_bias at 100 us, listed in signoff/pending.
   * - C3
     - The overload clamp's level `lo` sits near vss at slow (0.064 V), so the load still leaves
       saturation and ref moves 6.8 mV.
     - high
     - 340 squares instead of 380 (6.0 mV at slow, 2.1 at typ); a clamp with gain or a load
       line of the replica's own is left for later, since the shared lines are what makes the
       bias noise cancel in out - ref. Open at slow.
     - row overload_reference_shift, listed in signoff/pending.
   * - C4
     - Per-bit cascodes on vbnc leave the DAC's supply path, which was vbn_dac fed from vdd.
     - medium
     - The DAC reference from the pedestal's cascoded units, one shared cascode on its own gate
       line (S11).
     - rows supply_rejection_low, dac and dac_sweep's linearity.
   * - C5
     - The overload clamp conducts at full scale when hot (167 nA at 33 uA, ss, 1.0 V, 85 C).
     - low
     - Kept inside the rows.
     - rows full_scale_slow_hot and full_scale_fast_low.
   * - C6
     - The clamp's resistor branches draw about 17 uA (20 and 10 um switches, 380 squares).
     - low
     - Counted in the supply current: with 340 squares and the DAC's new reference the whole
       circuit draws 365 uA at typ, against 351 uA before the edges.
     - chain idd_ua and row supply_current_kept.
   * - C7
     - The offset before calibration was read while rst_n was low, which now measures the held
       state.
     - low
     - The chain reads it in the 50 ns before the first trial.
     - chain err_precal_mv (row offset_precal, reported only).
   * - C8
     - The clamp's nMOS puts n+ on `in` and `out` beside the pair's wells: a latch-up path once
       drawn.
     - medium
     - The clamp cell is not drawn yet; it must sit in a p+ ring to vss with an n-well ring to
       vdd between it and the wells.
     - not covered until the cell is drawn (the project's LU.b script then applies).

Review of the calibration that holds
------------------------------------

Cases S17 to S25 were found by a review of 0d2e630 that ran the calibration past the moment the
chain read it; T1, T2 and T4 by the review of the plan for the calibration, the modes and every
block drawn. T3 and T5 belong to the modes and to the blocks still to be drawn, and stay open with
them (signoff/pending: modes, layout-blocks).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - S17
     - The calibration drifts after done: the DAC reference filter (1 MOhm of rppd) carries the
       sinks' gate leak, 19 nA at fast, and relaxes over about 20 us after rst_n's rise; settled
       error 5.45 mV at fast at code 26.
     - high
     - No resistor on the DAC's reference: 128 diode copies at 25 uA take the leak (0.08 %) and
       stand in for the filter's noise rejection; the bypass switches went with it.
     - rows cal_error_settled, cal_drift and dac_reset_shift at every corner; filter_drop prints
       the DC across every filter resistor with rst_n high and low; `make settling` follows 60 us.
   * - S18
     - Calibration figures were read before the circuit settled (err_mv 1.5 us after done, the
       offset before calibration 150 ns after `out` left vdd, the mismatch rows likewise).
     - high
     - The chain takes operating points after its run at the code found and at code 0, with rst_n
       high and the logic's pins held; every calibration row reads them.
     - chain err_mv and err_precal_mv (rows cal_error, cal_error_mismatch, cal_error_settled);
       the settling record's tail_to_op_mv.
   * - S19
     - A recalibration with the supply up ends one or two codes from the power-up code.
     - high
     - The second term is the pedestal's gate charge: the clamp lets `in` fall from above vdd at
       rst_n's rise and the pedestal's units kick vbp_ped. The DAC's reference units now sit on a
       line of their own (vbp_dr), which that kick does not reach.
     - recal bench at 3 and 8 uA (rows recal_repeat, recal_forward_bias) at every corner.
   * - S20
     - Light beyond the DAC's range ends at code 63 with done high and nothing tells the user.
     - medium
     - Output range of rtl/sar.sv, high with done when the search ends at code 0 or 63.
     - range bench at -3, 3 and 12 uA (row range_failures); the logic bench checks the flag.
   * - S21
     - The model is linear: a 30 uA step overshoots 10 to 11.6 % on transistors and 6.4 to 7.5 %
       in the model.
     - medium
     - The stage is fitted at rest, 10 and 30 uA and its values follow the wells' level; a slow
       pole-zero pair at out carries the lines' tail.
     - model rows on overshoot and 1 % settling at 10 and 30 uA at every corner.
   * - S22
     - The model bench passed a failed fit; the comparator's offset, ref's loop and noise and the
       supply current were defaults.
     - medium
     - Every fit raises when it does not converge; rows on each residual and on the fitted values'
       ranges; the comparator offset, ref's loop and shared noise, and the supply current fitted.
     - model rows; fault dac_full_scale_code caught by model_dac_fit.
   * - S23
     - The core's wells sit on bare substrate and its loops close outside the cell.
     - medium
     - A ptap ring around both pMOS rows with a tie in every gap between wells; fb and fb_r drawn
       inside the core to within 2 um of the out and ref risers, so that both stay ports and the
       top closes the gap.
     - signoff/core.toml (DRC, LVS); every row on the new extraction; fb carries 18.4 fF and fb_r
       19.2 fF in it.
   * - S24
     - Five MIMs of the bias cell exceed the kit's largest (MIM.g, 5,625 um2).
     - low
     - Split into units of at most 4,970 um2 in the schematic.
     - the kit's DRC once the bias cell is drawn (layout-blocks in signoff/pending).
   * - S25
     - The datasheet said more than its runs.
     - low
     - Each line corrected from the named run or removed; the bandwidth at full scale and the
       noise of `out` alone printed by tia_ac and tia_noise.
     - read against the CI run that the datasheet names.
   * - T1
     - Feedback wires drawn inside the core would remove the loop benches' break.
     - high
     - Each wire stops 2 um short of its riser; fb and fb_r stay ports and cells/poplar.spice
       closes the gap.
     - tia_loop, replica_loop and tia_loop_fs on the extracted core at every corner, 0.5 to 3 pF,
       beside tia_step.
   * - T2
     - Two clocks a trial overruns 2 us once the high-gain search adds trials.
     - medium
     - One-clock trials for bits 3 to 0 (the code set at the falling edge that takes cmp, strobed
       half a clock later), two for bits 5 and 4: done 10.5 clocks after rst_n.
     - chain cal_us at every corner; the logic bench counts the clocks of each trial and the
       code's settling before its strobe.
   * - T4
     - A settled figure by a long transient would overrun CI.
     - medium
     - The settled error from the operating point at the code found in the same deck; a drift row;
       60 us tails as a record outside CI.
     - row cal_drift (4.23 mV at fast before the change); `make settling`.

Review of the start-up source
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - severity
     - fix
     - test or run
   * - S26
     - The start-up misses came from an ibias source the datasheet never named.
     - low
     - Benches take a pMOS mirror too; datasheet names it.
     - rows startup_forward_bias_mirror, powerup_forward_bias_mirror, startup_mirror.
