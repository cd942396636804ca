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
     - Kit-MOS switches short the vbp and vbn filter resistors while rst_n is low. The
       datasheet states the earliest rst_n rise.
     - startup at every corner (row startup); ``make powerup`` (1 us and 100 us ramps, rst_n
       at its earliest allowed rise, three corners), recorded in doc/powerup.md.
   * - R3
     - Bias-line noise reaches the input multiplied by gm/gmb, and vbn was unfiltered.
     - medium
     - vbp and vbn each filtered by 1 MOhm of rppd and cap_cmim (30 pF on vbp, 10 pF on vbn).
     - tia_noise at every corner (row noise), which prints the five largest contributors.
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
     - The two-node model; the loop bench chooses Cf. The TIA now needs no capacitor beyond
       MB's drain-to-well junction.
     - tia_loop at Cpd 0.5, 1, 2 and 3 pF and replica_loop, every corner (rows phase_margin,
       replica_phase_margin).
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
     - The replica has bias lines of its own: vbp_r (the replica bias stack's output, before
       the TIA's filter), vbnc_r (a diode of its own) and its load's gate on the reference
       node; vbnc, which MC's gate-to-drain capacitance pulls, has 10 pF to vss.
     - project row reference_shift (chain.ref_shift_mv at most 3 mV, every corner).
   * - S5
     - No room for extraction in bandwidth (11.4 MHz at typ) and almost none in
       transimpedance (80.32 dBOhm at tt with bcs passives).
     - high
     - The loop gain was held down by vbp, which MB's gate-to-drain capacitance pulled
       against its 10 pF filter capacitor. vbp now has 30 pF, and Cf is gone (MB's junction
       closes the loop). Rf 60 squares.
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
     - fault vbp_filter_cap (the vbp filter capacitor typed 14.1 um for 141 um): the model
       refits to about 8 to 9.5 MHz and model_own_bandwidth fails while model_bandwidth still
       holds.
   * - P4
     - Magic's netlist keeps every finger as its own instance, which doubles each run.
     - medium
     - layout/extracted.py folds each device's fingers into one instance with ng and summed
       junction areas.
     - tests/test_extracted.py; CI's wall time.
