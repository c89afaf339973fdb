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
       The ``model`` bench measures the feedthrough coefficient at each
       corner and the model applies it at every decision.
   * - R5
     - A model built from the DAC's drawn capacitance misses the comparator
       and switch parasitics and is off by 1.3 to 1.6 LSB at +/-0.7 V.
     - Blocks the specification
     - The model takes gain and offset from the transistor-level top level
       at its corner.
     - ``agreement`` bench and row at every corner: the sixteen DC
       conversions on transistors and in the model, with the DAC weights
       read on the transistor-level top level. ``tests/test_model.py``:
       10 fF more top-plate capacitance moves the model's code at +0.7 V
       from 930 to 931 on the tt_27C_1v80 parameters that the model bench
       measured on commit ``d21a593`` (``tests/cases/model_params_tt.txt``).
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
     - Model SNDR row at every corner. The ``model`` bench also records
       draw 0 through an ideal switch with the same noise
       (``draw0_sndr_db`` against ``draw0_ideal_switch_sndr_db``).
   * - R8
     - The switch's start-of-track oxide peak was 1.96 to 1.975 V once the
       bench resolved it, from a race between ``phis`` and ``phisb`` at
       ``pass_hold``, ``xconnect`` and ``pass_follow``. With every device of
       the switch checked, the late-release delay device put 2.5 V across
       ``xlate_up`` and ``xlate_down``.
     - Blocks the specification
     - The kit's standard cells are simulated from their extracted layouts.
       ``pass_hold`` is gated by the switch's own gate, ``pass_kick`` sits in
       the bottom plate's p-well, phis rises ahead of phisb's fall while a
       1.26 um gate reset holds the gate, the release delay is a minimum
       PMOS into a MOS capacitor, ``xbottom_track`` is 0.5 um long, the phisb
       buffer carries a load capacitor, and the layout keeps the gate,
       ``pass_gate``, phis and phisb on tracks that are not neighbours.
       ``peak_v`` on the extracted switch is 1.917 V at ff_85C_1v89. The
       plan's 1.90 V aim is not reached (``oxide_margin`` in
       ``signoff/pending``).
     - ``switch_stress`` and ``switch_stress_drawn`` at -40 C and 85 C on the
       extracted switch; the stress bench prints which device and terminal
       pair sets ``peak_v``. Run outside CI with ``sample_edge`` at 100 ps
       and 1 ns (``signoff sim signoff/bootstrap_switch.toml stress --corner
       ff_85C_1v89 --at sample_edge=100p,1n``): 1.9171 V and 1.9172 V at
       -40 C, 1.9155 V at 85 C for both.
   * - R9
     - At the sampling edge ``pass_hold`` turned on before the gate was
       discharged and drew current from VDD into C3's bottom plate.
     - Costs margin
     - ``pass_hold`` is gated by the switch's gate, so it turns on only once
       the gate is below VDD - |VT|; the gate still falls ahead of the bottom
       plate (R3).
     - ``stress`` figures ``gate_overshoot_mv`` (the gate above its tracked
       value in the 1 ns after each sampling edge: -41 mV at ff_85C_1v89 on
       the extracted switch) and ``peak_track_end_v``; the sampler rows.
   * - R10
     - The stress bench's device list, typed by hand, left out four devices
       of the switch.
     - Hides a failure
     - The bench records every net of both switches and
       ``benches/stress_post.py`` takes the MOSFETs, with their terminals,
       from ``circuit/bootstrap_switch.sp`` itself.
     - ``tests/test_oxide.py``: every MOSFET of the switch is parsed, every
       net it touches is recorded by the deck, a planted peak is found and a
       missing net fails.
   * - R11
     - Ideal capacitors sat inside the cell to be drawn.
     - Blocks the layout
     - The switch's schematic holds only kit devices; Magic's extraction
       supplies the wiring and the isolated p-wells' overlap capacitance,
       without the junctions' leakage.
     - LVS of the drawn switch in ``signoff/bootstrap_switch.toml``; the
       sampler, stress and converter rows on its extraction.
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
       within 8 uV. The offset moved with common mode by up to 0.97 mV
       between 0.9 V and 1.35 V on the drawn switch's landing, and not
       through the kick: runs with the mismatch of one group of devices
       at a time put 0.54 of its 0.56 mV sigma on the 1/0.15 um latch
       NMOS, whose threshold mismatch reaches the input divided by the
       pair's gain (Design failures, Comparator offset shift carried by
       the latch NMOS). The resized comparator (2/0.5 um latch NMOS,
       12/0.5 um pair near weak inversion) gives a shift sigma of
       0.084 mV, worst 0.223 mV, and a differential kick of at most
       0.0060 LSB in 30 samples. Its tail stops once decided, and a
       switch then shorts the pair drains so that the held kick stays
       common-mode. The model draws the mismatch part too (R15).
     - ``comparator`` bench figures ``kick_cm_0v9_mv``,
       ``kick_diff_0v9_lsb``, ``kick_cm_1v35_mv``, ``kick_diff_1v35_lsb``,
       ``offset_0v9_mv``, ``offset_1v35_mv`` and ``offset_drift_mv`` at
       every corner; ``make mismatch`` records their 30-sample
       distributions (``doc/crossings.rst``). The ``model`` bench measures
       the offsets at 0.9 V and 1.35 V and the kick at each corner, and the
       model applies them at every decision. A model run with a 0.97 mV
       drift put in by hand (``vvp`` on commit ``e538b7b``, the model bench's
       tt_27C_1v80 parameters, outside CI) gave a worst DNL of 0.69 LSB
       for the comparator as first built.
   * - R13
     - A side converted to code 0 holds up to 1.3 V on its top plate. When
       tracking starts onto a 0.5 V input, the switch pulls that plate down
       0.8 V in about 2.5 ns after ``phisb`` has disabled the strong
       pull-downs, so the low bits' bottom plates follow it below ground
       (``cdac_step`` on the schematic at ff_85C_1v89: -0.52 V, and 2.41 V
       across ``xpull_up8``, ``xweak8`` and ``xstrong8``). A rising bit's
       8 um long weak pull-down also kicks its own small plate to -0.71 V,
       which drags the strong path's middle node down and puts 2.12 V
       across ``xenable0``.
     - Blocks the specification's purpose
     - The strong pull-downs follow ``dac_hold``, which falls 14 to 25 ns
       after ``phisb`` while either MSB is raised, and with ``phisb`` after
       power-up or reset. They are twelve times wider for bits 8 to 6
       (24 um for bit 8, halving down to 0.75 um for bit 3). The weak
       pull-downs of bits 4 to 0 are 4 um down to 0.25 um long, and each
       driver gate carries a 1 by 8 um MOS load that slows its edge, so the
       driver overshoots VDD by less than 20 mV.
     - ``cdac_step`` figures ``track_start_bottom_lowest_v``,
       ``track_start_dac_peak_v``, ``rise_bottom_lowest_v`` and
       ``rise_dac_peak_v`` at every corner; ``stress`` rows ``dac_stress``
       and ``dac_bottom_plate`` at -40 C and 85 C;
       ``tests/test_stress_dac_devices.py``.
   * - R14
     - The stress figure depended on the time step, and the 1 ns step read
       low.
     - Hides a failure
     - The stress transient's step is set by truncation error at the edges
       (trtol 1, reltol 1e-4) with a 1 ns maximum step. While the switch was
       being re-sequenced, a reduced deck (clock phases, both switches and
       3.8 pF top plates, ff_85C_1v89, -40 C) read 1.9199 V this way,
       1.9196 V at a 10 ps and 1.9208 V at a 5 ps fixed maximum step.
     - Row ``stress_convergence``: the peak at half the maximum step, at
       ff_85C_1v89 and both temperatures (0.084 mV of change on the
       extracted switch).
   * - R15
     - The model drew only capacitor mismatch. The comparator's offset
       moves between the MSB decision's common mode (0.9 V) and the later
       ones (up to about 1.33 V), which acts as an MSB weight error, so
       the DNL, INL and SNDR rows held only for a nominal comparator.
     - The DNL row held only for a nominal comparator
     - The ``model`` bench measures 30 fixed-seed mismatch samples of the
       transistor comparator at 0.9, 1.0, 1.125, 1.25 and 1.35 V common
       mode at its corner, and each of the 100 draws takes one of them with
       its capacitor draw, its offset interpolated at each decision's
       common mode. On the first comparator this gave a worst DNL of
       0.545 LSB at tt_27C_1v80 (``signoff sim`` of the model bench on
       commit ``e65eac5``). The comparator was then resized (R12): its
       shift sigma over the model bench's 30 samples is 0.068 mV at
       tt_27C_1v80 and 0.060 mV at ff_85C_1v89, and its noise estimate at
       most 0.190 mV at ff_85C_1v89.
     - Rows ``model_dnl``, ``model_inl`` and ``model_sndr`` on those draws
       at every corner; the model bench prints the shift's sigma and worst
       and which draw and comparator set each worst figure;
       ``tests/test_model.py`` (a 1 mV shift moves the MSB transition by
       1 mV).
   * - R16
     - No transistor-level figure saw the MSB transition, and at ngspice's
       default tolerance (reltol 1e-3) a floating top plate near 1 V is
       resolved to tenths of a millivolt, so codes near a threshold moved
       by a few tenths of an LSB with the conversion before.
     - Hides a failure
     - The converter and agreement decks run at reltol 1e-4. The
       ``transition`` bench bisects T511, T512 and T513 with the
       converter's own codes, from below and from above, to 1/32 LSB.
       With the first comparator the MSB transition missed 0.5 LSB in two
       of five mismatch samples (0.531 and 0.719 LSB); with the resized one
       (R12, R15) it gives 0.031 LSB at tt_27C_1v80 and at most 0.125 LSB
       in the five samples, with no difference between the approaches
       (``signoff sim`` of the transition bench on commit ``66588a3``).
     - Row ``converter_convergence`` (every code at reltol 1e-5, at
       tt_27C_1v80); rows ``msb_dnl`` and ``msb_dnl_mismatch`` at
       tt_27C_1v80 and in five mismatch samples, with the model's figure
       printed beside; ``tests/test_transitions.py``.
   * - R17
     - At the sampling edge the cascode of the gate discharge conducted with
       2.04 V from drain to source (tt_27C_1v80, -40 C), and ``xlate_up``
       with 1.96 V (ff_85C_1v89, -40 C): the gate reset pulled the
       cascode's source down in about 60 ps while the boosted gate lagged,
       and ``phisb_late`` was coupled below ground.
     - Costs lifetime
     - A 0.84 um clamp from VDD, gated by the boosted gate in its own
       isolated p-well, holds the cascode's source within a gate-source
       voltage of the gate while it falls; the cascode is 4 um (O1) and the
       ``phisb_late`` pull-down 1.5 um. The gate still falls before the
       bottom plate. Four attempts are in Design failures, Drain-to-source
       voltage over 1.95 V at the sampling edge.
     - Row ``switch_vds`` (``stress.peak_vds_v``, every switch and DAC
       device, at -40 C and 85 C at every corner) on the extracted switch;
       the stress bench names the device, its terminals and the instant;
       ``tests/test_oxide.py``.
   * - R18
     - The comparator decides the MSB at the input's own common mode, and
       its tail starved below about 0.85 V: at ss_n40C_1v71 and 0.80 V it
       did not decide 0.2 mV within its half cycle, so the logic took the
       previous conversion's last decision as the MSB. The datasheet gave
       0.9 V with no range, and every bench drove exactly 0.9 V.
     - A stale MSB for a common mode at half the lowest supply
     - The datasheet states an input common-mode range of 0.80 V to 1.00 V.
       The comparator's pair is a low-threshold 24/0.5 um pair, which leaves
       the tail enough voltage at the low end and runs nearer weak inversion,
       so the offset shift between 0.9 V and 1.35 V stays within its budget.
       The benches that drive the input take the common mode as the
       parameter ``vcm``. The stress bench runs at 1.00 V, where the DAC
       devices' oxide peak is highest. The model's offset table spans 0.80 V
       to 1.45 V and stops on a late decision. Attempts in Design failures,
       MSB decided too late below 0.85 V common mode.
     - Rows ``comparator_errors``, ``comparator_decision`` and
       ``comparator_decision_logic`` at -40 C and 85 C at every corner, over
       0.80 V, 0.9 V, 1.35 V and 1.45 V, the first also at 0.75 V; the 2 uV
       time printed against the plan's budget; ``msb_dnl_low_cm`` and
       ``msb_history_low_cm`` (MSB search at 0.80 V, ss_n40C_1v71);
       ``switch_vds_low_cm`` (stress at 0.80 V); the converter at 0.80 V and
       1.00 V at ss_n40C_1v71 in Crossing and mismatch runs.
   * - R19
     - CI took 41 min 43 s against 30 (49 min 40 s in the review's own
       clean clone). Its specification runs added up to about 283
       core-minutes: six transition runs of 15 to 18 minutes, the tolerance
       check's 24-minute run and the converter-level decks at reltol 1e-4,
       which ngspice also ran at a truncation tolerance of 1 because of the
       d_cosim devices. ``make converter`` ran its tolerance check after the
       converter and printed nothing for 23 minutes.
     - Blocks the CI aim and the drawn core
     - The converter-level decks set ``xtrtol`` 5 and use KLU (38% less time
       a run, no code moved at tt_27C_1v80, the held difference moved by at
       most 2.1 uV at the three corners). The transition search takes about
       21 conversions instead of 34 to 38, and the model's MSB figures moved
       to the model bench. The tolerance check runs as eight short parts of
       the ``tolerance`` bench at reltol 1e-5 and ``xtrtol`` 1. ``make
       converter`` runs the converter alone and prints each code as it comes
       out. Records in Crossing and mismatch runs (Run time of the
       converter-level decks).
     - Row ``converter_convergence`` (every code of the record against the
       repeat, tt_27C_1v80); the README's run-time table from the CI run on
       ``e83bbff``, 29 min 45 s with both configurations SIGNOFF PASS, and
       31 min 7 s for its repeat on ``f127860``; ``ci_time`` in
       ``signoff/pending``, since the time sits at the 30-minute ceiling and
       over the plan's 160 CPU-minutes and 5-minute fault tail;
       ``tests/test_follow.py``.
   * - R21
     - signoff starts the locked rows' runs first, so listing cannot bring the
       project's long runs forward; the tolerance check and the transition runs
       started 17 to 22 minutes in.
     - The fix that R19 first proposed could not work
     - Every project run is sized to end soon after the locked runs: the
       transition runs take about 6 minutes, the tolerance check's parts about
       4. The block configurations start once the converter's specification
       group has written its table, beside its fault runs.
     - The CI profile in Crossing and mismatch runs (CI run on ``e83bbff``):
       the locked runs end at 15.9 minutes of the spec group and the
       project's runs at 22.9.
   * - R22
     - Each later piece of work adds CI time: rows at the ends of the input
       common-mode range, sampler runs at a higher source impedance, and three
       drawn blocks whose extractions slow the converter-level decks.
     - Would lose the CI time won once
     - The README gives what each later piece of work adds to CI at today's
       run times. The CI runs on ``e83bbff`` and ``f127860`` leave no
       allowance under the 30-minute ceiling, so each must pay for its own
       runs. The common-mode range's rows paid for theirs: 29 min 37 s on
       ``3611406`` at 175 CPU-minutes of benches.
     - The CI time of every final run in the README, against the ceiling and
       the plan's budget.
   * - R24
     - A late MSB decision repeats the comparator's last decision, the
       previous code's bit 0. Conditioning conversions at +0.7 V and -0.7 V
       end in different bits only by chance (930 and 93), so an offset can make
       both end in the same bit and hide the fault, and a DNL row alone reads
       +/-0.25 LSB of history as about 0.3 LSB.
     - Could let a late MSB decision through
     - With ``history = 1`` the transition bench converts every level that
       the MSB search probed after a code ending in 1 and after one ending
       in 0, chosen by the codes read, and fails when it cannot get both. It
       prints the largest code difference, ``msb_history_lsb``.
     - Row ``msb_history_low_cm``, which holds ``msb_history_lsb`` at 0;
       ``tests/test_transitions.py``, whose case with both codes before a
       level ending in the same bit must fail, and the recorded runs of the
       comparator that decided late at 0.75 V and 0.80 V, which give 1.
   * - O1
     - Clamp gate to source 1.958 V at the sampling edge (ss, MIM high,
       1.89 V, -40 C); slow devices never ran above 1.71 V.
     - Blocks the specification
     - Cascode widened to 4 um.
     - ``switch_stress`` and ``switch_stress_drawn`` at both supply ends.
   * - D1
     - A step of the input during hold, and a reset that aborts a
       conversion, fail; the datasheet stated neither, and named no driver
       for ``comp``.
     - Misleads an integrator
     - The datasheet and the logic document state all three.
     - Documents only.
   * - S1
     - With only weak pull-downs, the bottom plates of the lower side are
       carried up when its MSB rises, and at 0.43 V differential the top
       plate is still about 2 LSB off 25 ns later.
     - Blocks the specification
     - Each bit has a strong pull-down in series with a device gated by
       ``dac_hold``, so it acts while the switches hold and through the
       start of tracking (R13). The weak one alone shapes the release in
       cycle 1.
     - ``cdac_step`` bench case at 0.43 V differential. The ``model``
       bench reads each bit's weight at the next decision instant, not
       settled, so any step still settling is in the model's codes.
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
