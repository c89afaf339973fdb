Design review
=============

The plan was reviewed before any circuit existed, and again in a second pass
over the plan and the specification. Each finding below was worked as a
concrete case, and each has the test or run that covers it in this project.
Findings whose test belongs to a part that is not built yet name that part,
and that part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - DAC pull-ups supplied from 0.9 V have almost no gate drive at ss and
       -40 C, so the MSB plate slews for over 100 ns and the next decision
       is about 190 LSB wrong.
     - Blocks the specification
     - VREF is 1.2 V. The pull-ups are pfet_01v8_lvt with L of 0.35 um or
       more and their n-well on VREF. An attenuation capacitor keeps
       alpha times VREF between 0.84 V and 0.87 V.
     - ``cdac_step`` bench (MSB top-plate error 25 ns after the edge) at
       tt_27C_1v80 and ss_n40C_1v71; converter rows at the slow corner.
   * - R2
     - Returning the bottom plates to VSS in cycle 15 drops each top plate
       below the next input while the switch is off, which forward-biases
       the main switch's drain junction and starts tracking from a race.
     - Costs margin
     - The plates keep the last code until cycle 1 of the next conversion
       and are released on a slow edge. The bottom-plate switch of the
       boost capacitor is kept no faster than the top plate's settling.
     - ``stress`` bench figures ``top_below_input_hold_v``,
       ``release_dip_v`` and ``peak_track_start_v`` at -40 C and 85 C at
       every corner; sampler row at ff_85C_1v89.
   * - R3
     - When tracking ends, the gate falls while the boost capacitor's top
       plate is still high, so the PMOS gated by the boosted node sees
       nearly 2 V at ff and 1.89 V.
     - Blocks the specification
     - The boost capacitor's bottom plate is pulled down from the same
       edge as the gate and at least as fast. kVDD stays at or below 1.80 V
       at 1.89 V.
     - ``stress`` bench figure ``peak_track_end_v`` (the largest oxide
       voltage from the sampling edge to 30 ns after it) with the input
       at full scale. Run outside CI with the bottom-plate reset halved
       to 2 um, at ff_85C_1v89: the end-of-track peak stays at 1.924 V,
       but the start-of-track peak rises from 1.931 V to 1.950 V, so the
       4 um reset is also what holds the start of tracking.
   * - R4
     - A 10 um switch couples the moving input into the held top plate
       through its drain junction, 0.54 mV rms over the decisions.
     - Costs margin
     - The main switch is sized by feedthrough, about 2.5 um at 0.15 um.
     - ``sampler`` bench figure ``feedthrough_uv_rms`` at every corner.
       The model's feedthrough coefficient comes with the model.
   * - R5
     - A model built from the DAC's drawn capacitance misses the comparator
       and switch parasitics and is off by 1.3 to 1.6 LSB at +/-0.7 V.
     - Blocks the specification
     - The model takes gain and offset from the transistor-level top level
       at its corner.
     - Agreement row, with the model (listed in ``signoff/pending``).
   * - R6
     - Clocking the sampler bench at 16 MHz makes CI overrun 30 minutes.
     - Blocks the CI aim
     - Only the 1 MS/s sampling edges switch in the sampler and stress
       benches, and ``.tran`` sets its maximum step.
     - Bench and CI wall times recorded in the README.
   * - R7
     - The SNDR budget left out distortion and used the best-case LSB.
     - Costs margin
     - alpha times VREF is capped at 0.87 V and the sampler THD is budgeted
       at -70 dBc.
     - Model SNDR row, with the model (listed in ``signoff/pending``).
   * - S1
     - With only weak pull-downs, the bottom plates of the lower side are
       carried up when its MSB rises, and at 0.43 V differential the top
       plate is still about 2 LSB off 25 ns later.
     - Blocks the specification
     - Each bit has a strong pull-down in series with a device gated by
       ``phisb``, so it acts only while the switches hold. The weak one
       alone shapes the release during tracking.
     - ``cdac_step`` bench case at 0.43 V differential.
   * - S2
     - The stress bench as planned never releases a fully raised DAC
       against the conducting switch, so the release dip that adds to the
       gate-to-drain voltage is never exercised.
     - Costs margin
     - The stress bench uses the transistor-level DAC with the converter's
       timing and raises all nine bits of a side held at 0.5 V.
     - ``stress`` bench: the side held at 0.5 V has all nine bits raised
       in every hold and released in cycle 1; figures ``release_dip_v``,
       ``peak_track_start_v`` and ``peak_v``. Run outside CI with every
       weak pull-down about twice as strong (half its length), at
       ff_85C_1v89: ``release_dip_v`` rises from 0.074 V to 0.119 V and
       ``peak_v`` stays at 1.931 V.
   * - S3
     - Averaging the two conversions of a level halves a 2 LSB error in
       one of them, so it passes the 1 LSB row.
     - Hides a failure
     - The two-conversion means fix only the endpoint line. Every one of
       the 16 codes is compared with the line at its own input.
     - ``tests/test_code_error.py`` (one bad conversion of a pair, both
       signs).
   * - R12
     - Each evaluation pulls both held top plates down by about 1 LSB and
       lets them back at reset. With the input pair's mismatch, the
       differential part could act as an offset that moves with the
       common mode.
     - Costs margin
     - Measured before any resizing. On held DAC top plates near
       threshold, the differential kick stays below 0.006 LSB once
       settled and below 0.08 LSB at its peak during the evaluation in
       every one of 30 mismatch samples at tt_27C_1v80, so the comparator
       is unchanged. Held and driven plates give the same offset to
       within 8 uV. The offset still moves with common mode through the
       input pair's own mismatch, by up to 1.19 mV between 0.9 V and
       1.35 V, and the model must carry it.
     - ``comparator`` bench figures ``kick_cm_0v9_mv``,
       ``kick_diff_0v9_lsb``, ``kick_cm_1v35_mv``, ``kick_diff_1v35_lsb``,
       ``offset_0v9_mv``, ``offset_1v35_mv`` and ``offset_drift_mv`` at
       every corner; ``make mismatch`` records their 30-sample
       distributions (``doc/crossings.rst``). The model's offset against
       common mode comes with the model (listed in ``signoff/pending``).
