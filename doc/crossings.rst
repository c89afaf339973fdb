Crossing and mismatch runs
==========================

The sign-off runs every bench at three corners and a few mismatch samples. Two
longer records sit beside it and are not part of CI: the benches at the
crossings of the supply, temperature and passive ranges, and 30 fixed-seed
mismatch samples of the comparator and the converter. You run each with one
command:

.. code-block:: sh

   make crossings
   make mismatch

Both run two simulations at a time and leave a machine-readable summary in
``build/crossings/summary.json`` and ``build/mismatch/summary.json``, with the
commit that was run. A failed run, a missing figure or a missed row fails the
target, but only after every run has finished and the summary is written, so
the record is always whole. Set ``SAMPLES``, ``JOBS``, ``CROSSINGS_DIR`` or
``MISMATCH_DIR`` on the command line to change them.

Every figure on this page comes from ngspice. The sampling switch is simulated
from its extracted layout (Magic, capacitance only) wherever the runs are of
commit ``c96b4a0``; the other blocks from their schematics. The kit's standard
cells (the DAC bit drivers, the comparator's loads and the benches' buffers) are
taken from their extracted layouts, as ``signoff/hoysar.toml`` sets for every
bench. Each table names the commit that it was run on.

Comparator kick and offset
--------------------------

The comparator bench drives each input through a real ``cdac`` top plate with
its bottom plates held low, plus the switch junction and top-level wiring
estimates. The plates are driven through 50 ohm in the reset phase and float
through every evaluation, as they do in hold. After the eight decisions of the
comparator rows, the bench finds the input-referred offset at 0.9 V and 1.35 V
common mode by a binary search of the plate difference, one step in each reset
phase, from 32 mV down to about 2 uV. The last four evaluations of each search
have the plates within 16 uV of the threshold, and the kick is read from them.
The offset is the plate difference, inp minus inn, at which the decision
changes.

The kick of one evaluation is the move of each plate from 0.3 ns before the
clock rises to 0.3 ns before it falls. The bench prints its common-mode part
(the mean of the two plates, negative when pulled down), the settled
differential part (largest of the four evaluations, in mV and in LSB of
1.674 mV) and the largest differential move at any instant of the evaluation
(``kick_diff_peak``). A last evaluation repeats the review's case with the
plates 0.27 V apart (0.98 V and 1.25 V).

Without mismatch, from ``signoff sim signoff/hoysar.toml comparator --corner
CORNER --samples 0`` (benches of commit ``9f9bce5`` at tt, ``0aba8ed`` at ss and ff):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_n40C_1v71
     - ff_85C_1v89
   * - ``kick_cm_0v9_mv``
     - -1.145
     - -0.784
     - -1.644
   * - ``kick_cm_1v35_mv``
     - -2.008
     - -1.480
     - -2.730
   * - ``kick_diff_0v9_mv``
     - 0.00002
     - 0.00001
     - 0.00009
   * - ``kick_diff_1v35_mv``
     - 0.00002
     - 0.00001
     - 0.00004
   * - ``kick_diff_peak_0v9_mv``
     - 0.074
     - 0.060
     - 0.110
   * - ``kick_diff_peak_1v35_mv``
     - 0.105
     - 0.053
     - 0.193
   * - ``kick_far_p_mv`` / ``kick_far_n_mv`` (0.98 V / 1.25 V)
     - -1.373 / -1.801
     - -0.966 / -1.317
     - -1.934 / -2.465
   * - ``kick_diff_far_mv``
     - 0.428
     - 0.350
     - 0.532
   * - ``decision_ns``
     - 7.98
     - 11.28
     - 5.86

The case 0.27 V apart reproduces the kick that the design review (R12) read in
the converter at tt_27C_1v80 (1.4 mV and 1.8 mV, 0.44 mV apart), so the bench's
held plates load the comparator as the converter does.

Near threshold the settled differential kick is below 0.0001 mV, because both
pair drains end at ground whichever way the latch goes. The peak during the
evaluation comes from the regeneration itself, and reaches 0.193 mV
(0.115 LSB) at ff_85C_1v89 and 1.35 V. The deck of that run was rerun with the
latch and pair nodes saved: in each of the last four evaluations the peak falls
0.1 to 0.16 ns after the latch nodes are already 10% of VDD apart, and it is
gone when the evaluation ends. It follows the decision and does not set it.

The kick's share of the offset was checked directly. The same bench with the
plates kept on their 50 ohm sources through the evaluation (a copy of the deck
outside the project, seeds 1 to 10 at tt_27C_1v80) gives the same offsets as
held plates to within 8 uV, and the same drift between the two common modes.
The offset drift therefore comes from the input pair's own mismatch, not from
the kick.

Mismatch runs
-------------

``make mismatch`` runs ``signoff sim benches/mismatch.toml BENCH --corner
tt_27C_1v80 --samples 30 -j 2`` for the comparator and the converter, then
``benches/distribution.py``, which reads every sample's figures, refuses a
missing sample, a missing figure or a value that is not a number, and writes
the mean, sigma (n - 1), range and the value of largest magnitude with its
sample number. signoff draws sample N with seed N, so the samples repeat from
run to run; the first five give the same code errors as the sign-off's five.

``benches/mismatch.toml`` adds the comparator's rows for these runs: the kick
near threshold at most 0.1 LSB at each common mode (R12), and the plan's offset
drift budget of 0.3 mV, which is printed against every sample but gates nothing.

Comparator, 30 samples at tt_27C_1v80 (``make mismatch JOBS=8`` on commit
``bdcd69c``, the comparator with the 12/0.5 um pair, 2/0.5 um latch NMOS and tail
stop):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Worst (sample)
   * - ``offset_0v9_mv``
     - 0.472
     - 2.625
     - -5.447
     - 4.818
     - -5.447 (20)
   * - ``offset_1v35_mv``
     - 0.472
     - 2.682
     - -5.660
     - 5.041
     - -5.660 (20)
   * - ``offset_shift_mv`` (1.35 V less 0.9 V)
     - 0.000
     - 0.084
     - -0.213
     - 0.223
     - 0.223 (15)
   * - ``offset_drift_mv``
     - 0.056
     - 0.062
     - 0.000
     - 0.223
     - 0.223 (15)
   * - ``kick_cm_0v9_mv``
     - -2.770
     - 0.051
     - -2.919
     - -2.684
     - -2.919 (7)
   * - ``kick_cm_1v35_mv``
     - -6.432
     - 0.106
     - -6.632
     - -6.142
     - -6.632 (7)
   * - ``kick_diff_0v9_lsb``
     - 0.0007
     - 0.0006
     - 0.0000
     - 0.0024
     - 0.0024 (15)
   * - ``kick_diff_1v35_lsb``
     - 0.0017
     - 0.0016
     - 0.0001
     - 0.0060
     - 0.0060 (20)
   * - ``kick_diff_peak_0v9_mv``
     - 0.105
     - 0.021
     - 0.076
     - 0.163
     - 0.163 (7)
   * - ``kick_diff_peak_1v35_mv``
     - 0.150
     - 0.004
     - 0.142
     - 0.163
     - 0.163 (20)
   * - ``kick_diff_far_mv``
     - 0.298
     - 0.027
     - 0.264
     - 0.369
     - 0.369 (1)

The offset shift between 0.9 V and 1.35 V has a sigma of 0.084 mV, against the
plan's 0.15 mV, and is at most 0.223 mV. The drift row of ``benches/mismatch.toml``
(0.3 mV a sample, printed but gating nothing) is met in every sample. Both kick
rows are met in every sample: the settled differential kick near threshold is at
most 0.006 LSB. The common-mode kick is larger than the first comparator's (up to
6.6 mV at 1.35 V) because the larger pair couples more of its drain swing into the
plates, and it returns at reset. The ``decision_errors`` and ``decision_ns`` that
the comparator bench prints in a mismatch sample are not judged, since its 0.2 mV
decisions lie inside the sample's offset.

The comparator as first built (4/0.3 um pair, 1/0.15 um latch NMOS; ``make mismatch
JOBS=4`` on commit ``c96b4a0``) gave offsets of 6.16 mV sigma, an offset shift of
0.511 mV sigma (worst 0.969 mV, over the 0.3 mV drift budget in 17 of 30 samples)
and a settled differential kick of at most 0.0044 LSB. Runs with the mismatch of
one group of devices at a time traced nearly all of that shift to the latch NMOS
(Design failures, Comparator offset shift carried by the latch NMOS).

The comparator with the low-threshold 24/0.5 um pair (``signoff sim
benches/mismatch.toml comparator --corner tt_27C_1v80 --samples 30 -j 2`` on
commit ``ec6c200``, the comparator part of ``make mismatch`` alone, summarised by
``benches/distribution.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Worst (sample)
   * - ``offset_0v9_mv``
     - -0.222
     - 2.275
     - -4.820
     - 3.555
     - -4.820 (20)
   * - ``offset_shift_mv`` (1.35 V less 0.9 V)
     - -0.018
     - 0.113
     - -0.269
     - 0.162
     - -0.269 (10)
   * - ``kick_cm_0v9_mv``
     - -7.625
     - 0.109
     - -7.809
     - -7.374
     - -7.809 (9)
   * - ``kick_cm_1v35_mv``
     - -15.03
     - 0.155
     - -15.28
     - -14.63
     - -15.28 (25)
   * - ``kick_diff_0v9_lsb``
     - 0.0027
     - 0.0018
     - 0.0002
     - 0.0078
     - 0.0078 (10)
   * - ``kick_diff_1v35_lsb``
     - 0.0047
     - 0.0031
     - 0.0005
     - 0.0140
     - 0.0140 (10)
   * - ``kick_diff_far_mv``
     - 0.991
     - 0.243
     - 0.824
     - 1.934
     - 1.934 (21)

The kick rows hold in every sample (at most 0.014 LSB against 0.1), and the
offset drift stays within the plan's 0.3 mV in every sample (worst 0.269 mV,
sample 10). The offset shift's sigma, 0.113 mV against 0.084 mV for the 12/0.5 um
pair, is the cost of the faster decision at a low common mode (Design failures,
MSB decided too late below 0.85 V common mode). The
common-mode kick is about 2.3 times the earlier comparator's and returns at
reset. The converter's 30 samples were not rerun on this comparator.

Converter, 30 samples at tt_27C_1v80 (the same run, switch from its extracted
layout, decks at reltol 1e-4):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Worst (sample)
   * - ``code_error_lsb``
     - 0.545
     - 0.036
     - 0.464
     - 0.678
     - 0.678 (5)
   * - ``lsb_mv``
     - 1.6692
     - 0.0005
     - 1.6687
     - 1.6696
     - 1.6696 (2)
   * - ``offset_codes``
     - 511.04
     - 1.50
     - 507.50
     - 514.00
     - 514.00 (25)
   * - ``power_uw``
     - 27.38
     - 0.35
     - 26.80
     - 28.13
     - 28.13 (24)

The code-error row (at most 1 LSB) is met in all 30 samples. Without mismatch the
same deck gives 0.536 LSB at tt_27C_1v80, against 0.251 LSB for the comparator as
first built at the same tolerance. Part of each figure is the quantization of the
16 test levels (0.251 LSB alone). What sets the rest was not isolated; the larger
pair's gate capacitance on the top plates, which follows the plate voltage, is the
first candidate. The analog plus reference power rose from 20.6 uW to 27.4 uW on
average. The comparator bench's own power figure at tt_27C_1v80 rose from 10.2 uW
to 20.9 uW with the source precharge and the larger integration capacitors.

The same target also ran the converter's tolerance check at tt_27C_1v80
(``tolcheck = 1``), which is not a mismatch figure. It was stopped by the bench's
20-minute time-out of that commit, with eight runs sharing the machine, so the
target exited with status 2 after writing its summary (Design failures, Tolerance
check stopped by its time-out).

The comparator as first built, on commit ``c96b4a0`` at the default tolerance, gave
a code error of 0.332 LSB mean and 0.679 LSB worst, and 20.60 uW. An earlier run on
commit ``80fe1dc`` (comparator at ``9f9bce5``), before the DAC's bottom plates were
held at the start of tracking and before the switch was drawn, gave 0.415 LSB mean
and 0.751 LSB worst, and an offset drift of up to 1.19 mV (16 of 30 samples over
0.3 mV), with offsets of 4.4 mV sigma.

MSB transition
--------------

The ``transition`` bench finds the levels on either side of codes 511 and 512 with
the converter's own codes (T511, T512 and T513, each bracketed to 1/32 LSB), once
with every search conversion following a conversion below the level and once
following one above it. It runs in CI at tt_27C_1v80 and in five mismatch samples
there (``doc/model.rst`` describes the search).

With the first comparator, ``signoff sim signoff/hoysar.toml transition --corner
tt_27C_1v80 --samples 5`` on commits ``5f8b6df`` and ``5c19f9c`` (levels in LSB from
mid-scale, widths and DNL in LSB, from below; both approaches gave the same levels):

.. list-table::
   :header-rows: 1

   * - Sample
     - T511, T512, T513
     - Widths of 511, 512
     - ``msb_dnl_lsb``
   * - none
     - -1.016, +0.016, +1.016
     - 1.031, 1.000
     - 0.031
   * - 1
     - -3.453, -2.109, -1.641
     - 1.344, 0.469
     - 0.531
   * - 2
     - +2.578, +2.859, +4.453
     - 0.281, 1.594
     - 0.719
   * - 3
     - -0.328, +0.297, +1.672
     - 0.625, 1.375
     - 0.375
   * - 4
     - +1.391, +2.766, +3.453
     - 1.375, 0.688
     - 0.375
   * - 5
     - -0.672, +0.328, +1.516
     - 1.000, 1.188
     - 0.188

Two of five samples missed the 0.5 LSB row, as the first comparator's offset shift
predicts. With the resized comparator, the same command on commit ``66588a3``
(eight runs sharing the machine, 16 to 17 minutes of search each):

.. list-table::
   :header-rows: 1

   * - Sample
     - Widths of 511, 512
     - ``msb_dnl_lsb``
     - Model's figure
   * - none
     - 1.031, 1.000
     - 0.031
     - 0.035
   * - 1
     - 0.938, 0.875
     - 0.125
     - 0.088
   * - 2
     - 0.969, 0.938
     - 0.063
     - 0.042
   * - 3
     - 1.063, 0.938
     - 0.063
     - 0.069
   * - 4
     - 1.031, 1.031
     - 0.031
     - 0.041
   * - 5
     - 1.125, 1.094
     - 0.125
     - 0.090

``msb_hysteresis_lsb`` is 0 in every run. In a mismatch sample the model's
parameter decks draw other devices from the same seed than the transition deck
(Design failures, Same sample, different devices), so the model's figure there is
one of the same population, not of the same devices.

The tolerance was chosen on the first comparator, with single ``signoff sim`` runs
at tt_27C_1v80 on commits ``c1c9816`` to ``5c19f9c`` on a shared machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3
     - reltol 1e-4
     - reltol 1e-5
   * - converter's 16 codes
     - 93 to 930
     - the same
     - the same
   * - converter run time
     - 2 min 45 s
     - 5 min 20 s
     - 10 min 16 s of analysis
   * - agreement run time
     - 2 min 59 s
     - 5 min 47 s
     - not run
   * - transition levels, samples 1 and 2
     - up to 0.31 LSB from 1e-4, 0.125 and 0.156 LSB between approaches
     - reference
     - sample 2 the same as 1e-4 (20.6 min of search against 9.0 min)

At reltol 1e-4 the tenfold tighter run moved no converter code at tt_27C_1v80 or
ss_n40C_1v71 and no transition level by more than one 1/32 LSB bracket, so the
converter, agreement and transition decks run at reltol 1e-4 and the
``converter_convergence`` row repeats the check in CI.

Crossings
---------

``make crossings`` runs ``signoff sim benches/crossings.toml stress cdac_step
comparator clock_phases converter --corner CROSSINGS --samples 0 -j 2``, then
``benches/crossings_table.py``, which reads every figure of every run and fails
when a run or a row's figure is missing. ``benches/crossings.toml`` includes the
sign-off configuration and adds these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_85C_1v71
     - ss
     - 1.71 V
     - 85 C
     - high, as in the slow corner
   * - ff_n40C_1v89
     - ff
     - 1.89 V
     - -40 C
     - low, as in the fast corner
   * - ff_85C_1v71
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_27C_1v80_rc_high
     - ff
     - 1.80 V
     - 27 C
     - high
   * - ss_27C_1v80_rc_low
     - ss
     - 1.80 V
     - 27 C
     - low

The stress and comparator rows set their own temperatures, -40 C and 85 C, so at
each crossing those benches run at both and the corner's temperature does not
apply. Their runs at ss_85C_1v71 are therefore the sign-off's ss_n40C_1v71 runs
once more, and at ff_n40C_1v89 the sign-off's ff_85C_1v89 runs. The stress bench
drives 1.00 V common mode and ``switch_vds_low_cm`` 0.80 V. The other benches run
at 0.9 V and at the corner's own temperature.

Results, from ``make crossings JOBS=6`` on commit ``f23a522``, with the switch
from its extracted layout. Each cell is the worst of the corner's runs, and the
supply and temperature that set it are named where a row runs at more than one.
``switch_stress`` runs at 1.71 V and 1.89 V at every crossing, and the other
stress rows at the corner's own supply:

.. list-table::
   :header-rows: 1

   * - Row or figure (limit)
     - ss_85C_1v71
     - ff_n40C_1v89
     - ff_85C_1v71
     - ff_27C_1v80_rc_high
     - ss_27C_1v80_rc_low
   * - ``switch_stress`` at 1.71 V and 1.89 V (at most 1.95 V)
     - 1.917 (1.89 V, -40 C)
     - 1.913 (1.89 V, 85 C)
     - 1.913 (1.89 V, 85 C)
     - 1.914 (1.89 V, 85 C)
     - 1.917 (1.89 V, -40 C)
   * - ``switch_vds`` (at most 1.95 V)
     - 1.901 (-40 C)
     - 1.914 (-40 C)
     - 1.744 (-40 C)
     - 1.826 (-40 C)
     - 1.864 (-40 C)
   * - ``switch_vds_low_cm`` (at most 1.95 V)
     - 1.792 (-40 C)
     - 1.915 (-40 C)
     - 1.744 (-40 C)
     - 1.838 (-40 C)
     - 1.863 (-40 C)
   * - ``dac_stress`` (at most 1.95 V)
     - 1.733 (-40 C)
     - 1.915 (-40 C)
     - 1.736 (-40 C)
     - 1.823 (-40 C)
     - 1.823 (-40 C)
   * - ``stress_convergence`` (at most 2 mV)
     - 0.018 (-40 C)
     - 0.003 (-40 C)
     - 0.001 (-40 C)
     - 0.037 (85 C)
     - 0.042 (85 C)
   * - ``comparator_decision`` (at most 30 ns)
     - 20.79 (85 C)
     - 10.85 (85 C)
     - 11.74 (85 C)
     - 13.56 (85 C)
     - 16.47 (85 C)
   * - comparator at 0.75 V, ``decision_ns_below_range`` (ns)
     - 23.31 (85 C)
     - 12.07 (85 C)
     - 13.00 (85 C)
     - 15.06 (85 C)
     - 18.51 (85 C)
   * - comparator with 2 uV, ``decision_2uv_ns`` (budget 30 ns)
     - 23.05 (85 C)
     - 11.84 (85 C)
     - 12.84 (85 C)
     - 14.81 (85 C)
     - 18.26 (85 C)
   * - comparator ``kick_cm_1v35_mv``
     - -13.74 (-40 C)
     - -19.66 (-40 C)
     - -21.78 (-40 C)
     - -12.98 (-40 C)
     - -20.28 (-40 C)
   * - ``converter_code_error`` (at most 1 LSB)
     - 0.465
     - 0.466
     - 0.609
     - 0.465
     - 0.609
   * - ``power`` (uW)
     - 26.73
     - 29.14
     - 28.00
     - 32.83
     - 24.89
   * - ``phase_gap`` (at least 1 ns)
     - 2.55
     - 1.46
     - 2.06
     - 1.77
     - 2.20
   * - ``dac_msb_settling`` (at most 0.84 mV)
     - 0
     - 0
     - 0
     - 0
     - 0

Every row is met at every crossing, and ``comparator_errors`` is 0 in every run.
The oxide peak at every crossing falls at the start of tracking at 1.89 V. The
slow devices with the passives low (ss_27C_1v80_rc_low) give the same 1.917 V as
the sign-off's ss_n40C_1v71, where the passives are high, and the fast devices
with the passives high 1.914 V. At ss_85C_1v71 the stress runs are the
sign-off's ss_n40C_1v71 runs once more.


Run times
---------

Wall times on this machine, two ngspice runs at a time on commit ``0aba8ed``
and earlier, with other work sharing the 8 cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - comparator bench, one run
     - 28 s
   * - comparator, 30 samples and the typical run
     - 7 min 7 s
   * - converter, 30 samples and the typical run
     - 1 h 5 min
   * - ``make crossings``, five corners
     - 14 min 37 s
   * - ``make crossings JOBS=4`` on ``c96b4a0``
     - about 12 min
   * - ``make crossings JOBS=3`` on ``ec6c200``, beside other runs
     - 19 min 26 s
   * - ``make crossings JOBS=6`` on ``f23a522``, with ``switch_stress`` at both
       supply ends
     - 18 min 33 s
   * - ``make mismatch JOBS=4`` on ``c96b4a0``, beside a whole CI run
     - about 46 min

Transition search with fewer conversions
----------------------------------------

The transition deck chooses each search conversion by the code of the
conversion before it. That code puts every level on one side, so the deck
converts for the first open search of T512, T511 and T513 on that side, and a
conditioning conversion at -0.4 V or +0.4 V is made only when none of them is
open. Every search conversion bounds all three levels, each from the side that
the code before it gives, and ``measure/transitions.py`` takes the brackets
from the logged conversions in the same way. T512 starts in a window 1.5 LSB
wide placed by the dropped conversion's code at 0 V, so the gain conversion at
0 V is no longer made, and T511 and T513 start in windows 0.38 LSB wide, 1 LSB
either side of T512. The deck sets ``xtrtol=5``. The model's MSB figures are now
printed by the ``model`` bench, so the transition bench runs only the
transistor search.

Both runs below are ``signoff sim signoff/hoysar.toml transition --corner
tt_27C_1v80 --samples 0`` at tt_27C_1v80 without mismatch, on the schematic DAC,
comparator and clock phases with the extracted switch. The old search ran on
commit ``e0d07ee`` and the new one on ``23b24d9``, side by side on a shared
machine. Each level is the middle of its bracket, in LSB from mid-scale, from
below and from above:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``e0d07ee``
     - ``23b24d9``
   * - conversions
     - 34, 5 of them conditioning
     - 21, none conditioning
   * - ``search_minutes``
     - 14.85
     - 6.06
   * - bench wall time
     - 16 min 0 s, with the model's parameter decks
     - 6 min 4 s
   * - T511
     - -1.0156, -1.0156
     - -0.9922, -1.0316
   * - T512
     - +0.0156, +0.0156
     - -0.0078, -0.0078
   * - T513
     - +1.0156, +1.0156
     - +1.0159, +1.0159
   * - ``msb_dnl_lsb``
     - 0.0313
     - 0.0238
   * - ``msb_hysteresis_lsb``
     - 0
     - 0.0394

No level moved by more than 0.024 LSB, within the 0.05 LSB resolution, and the
brackets of the two runs overlap for every level and approach. The new search
put a conversion at -1683.19 uV (-1.0078 LSB), which read 510 after code 510 and
511 after code 512, so T511 is now resolved as 0.04 LSB lower from above. The old
run's brackets for T511, -1.031 to -1.000 LSB from both sides, hold both levels.
A conversion took about 17 s in the new deck and 26 s in the old. The new deck's
log reads "Override trtol to 5", and the check that this moves no code is made
on the converter bench, not here. A repeat of the new run (the nominal run of
``--samples 2`` below) gave the same 21 conversions and the same figures.

The same command with ``--samples 2 -j 2 --out build/sim/transition_mm`` on
``23b24d9`` gave these mismatch samples at tt_27C_1v80 (widths from below, LSB):

.. list-table::
   :header-rows: 1

   * - Sample
     - Conversions
     - ``search_minutes``
     - Widths of 511, 512
     - ``msb_dnl_lsb``
     - ``msb_hysteresis_lsb``
   * - 1
     - 21, 1 conditioning
     - 6.34
     - 0.929, 0.881
     - 0.119
     - 0
   * - 2
     - 22, 2 conditioning
     - 6.53
     - 1.016, 0.929
     - 0.071
     - 0.039

The MSB transition table above, run on commit ``66588a3``, gave 0.125 and
0.063 LSB in the same samples. ``signoff sim signoff/hoysar.toml model --corner
tt_27C_1v80 --samples 0`` on ``23b24d9`` printed the model's figures that the old
transition bench printed at this corner: T511, T512 and T513 at -0.9644,
+0.0009 and +0.9667 LSB, and ``model_msb_dnl_lsb`` 0.0346. Mismatch samples 3 to
5 and the whole sign-off were not run.

Run time of the converter-level decks
-------------------------------------

The converter, agreement, transition and tolerance runs are one transient each
of the whole converter with the logic in d_cosim, and they set the length of CI.
The figures in this section come from ngspice's ``rusage all`` on copies of the
converter deck's run folder at tt_27C_1v80 (schematic DAC, comparator and clock
phases, extracted switch), all runs of one table side by side on the 8-core
machine, so that they share one load.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The converter deck of commit ``e0d07ee`` simulates 17.25 us. In the batch of
five runs of the solver table below it took 459 s: 120521 time points, of which
31203 (26%) were rejected, and 428631 Newton iterations (3.6 a time point) on
2372 equations. Loading the devices took 330 s (72%), factoring the matrix 64 s
and solving it 26 s. About 4200 time points fall in each conversion, so the
cost is in the devices and the number of steps, not in the saved data:

* Saving every node instead of the eight vectors that the measurements read
  changed nothing (281 s against 284 s). The decks already save only what they
  read.
* The 1024 unit capacitors cost little: with each bit's units merged into one
  capacitor of the same value (a copy of four conversions at ff_85C_1v89, not
  kept, since each unit carries its own mismatch) the run was 5.6% shorter.
* The d_cosim bridges cost most through the truncation tolerance. Any XSPICE
  device makes ngspice lower ``trtol`` from 7 to 1 for the whole circuit. Their
  own evaluation was not isolated, because no deck converts without the logic.

Truncation tolerance
~~~~~~~~~~~~~~~~~~~~

``set xtrtol=N`` sets ``trtol`` for a circuit with XSPICE devices. The deck of
``e0d07ee`` with each value, seven runs at once:

.. list-table::
   :header-rows: 1

   * - ``xtrtol``
     - Wall time
     - Time points, rejected
     - Newton iterations
     - Codes
   * - 1 (ngspice's choice)
     - 495 s
     - 120521, 31203
     - 428631
     - the reference
   * - 2
     - 395 s
     - 96466, 24925
     - 354941
     - all 16 the same
   * - 3
     - 365 s
     - 84903, 21681
     - 323772
     - all 16 the same
   * - 4
     - 342 s
     - 76947, 19672
     - 301563
     - all 16 the same
   * - 5
     - 322 s
     - 71129, 18123
     - 285670
     - all 16 the same

A code shows only whether a comparison changed sides, so the same runs at 1, 4,
5 and 7 also read the held top-plate difference after the last DAC step of each
conversion, against the run at 1 (eight runs at once, tt_27C_1v80,
ss_n40C_1v71 and ff_85C_1v89):

.. list-table::
   :header-rows: 1

   * - Corner, ``xtrtol``
     - Largest change of the held difference where the code is the same
     - Codes that moved
   * - tt_27C_1v80, 4
     - 0.56 uV
     - none
   * - tt_27C_1v80, 5
     - 0.49 uV
     - none
   * - tt_27C_1v80, 7
     - 0.63 uV
     - -499.165 mV, 212 to 213; +500.835 mV, 812 to 811
   * - ss_n40C_1v71, 5
     - 0.86 uV
     - none
   * - ff_85C_1v89, 5
     - 2.12 uV
     - +100 mV, 572 to 571

One LSB is 1.67 mV, so the truncation tolerance moves the held charge by at
most 0.0013 LSB. A code moves only where one of its comparisons sits within a
few microvolts of the comparator's threshold. At tt_27C_1v80 the -499.165 mV
conversion holds 27.0 uV at its last comparison, and ``xtrtol`` 7 decided that
comparison the other way with 26.8 uV. At ff_85C_1v89 the +100 mV conversion
ended 1.594 mV below zero with code 572 and 1.737 mV above it with code 571, so
an earlier comparison was that close to its threshold. The same conversion run
in a part of the record (conversions 9 to 12 after conversion 8, as the tolerance
check ran them on ``cfc5275``) read 572 at ``xtrtol`` 1, 2, 3 and 5 and at reltol
1e-5, so the step history of the whole record, not a bias of the tolerance,
decides that one. The decks keep 5, the
largest value that moves no code at tt_27C_1v80, where the tolerance check runs
(``converter_convergence``). That check's repeat runs at reltol 1e-5 and
``xtrtol`` 1, so it is tighter in both tolerances.

Solver and saved nodes
~~~~~~~~~~~~~~~~~~~~~~

KLU factors and solves this matrix faster than ngspice's default sparse solver.
On the converter deck of ``cfc5275`` beside the runs above:

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall time
     - Load, factor, solve
   * - ``e0d07ee`` (``xtrtol`` 1, sparse)
     - 459 s
     - 330, 64, 26 s
   * - ``xtrtol`` 1, KLU
     - 413 s
     - 295, 46, 15 s
   * - ``xtrtol`` 5, sparse
     - 322 s
     - 231, 42, 17 s
   * - ``xtrtol`` 5, KLU (the deck as kept)
     - 284 s
     - 205, 31, 10 s
   * - the same, every node saved
     - 281 s
     - 204, 31, 10 s

The kept deck takes 38% less time than the old one. The sampler deck with KLU
took 154 s against 173 s, and its 128 held differences were the same to the
last digit. The stress, comparator and model parameter decks are short and keep
the default solver; KLU also breaks ``.noise``.

The converter deck now stops in cycle 15 of each conversion to print its code,
so that ``make converter`` shows progress. Its codes were the same as those of
the uninterrupted deck at ``xtrtol`` 5, and the power 27.146 uW against
27.151 uW.

Tolerance check in eight runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tolerance check repeated the whole 17.25 us record at reltol 1e-5, 16.2 min
after the 8-minute converter run in the same job. It now runs as eight runs of
the ``tolerance`` bench, each the converter deck with ``part`` 1 to 8: a dropped
conversion at the level of the conversion before the part in the record, then
two conversions, once at the deck's tolerances and once at reltol 1e-5 with
``xtrtol`` 1. Each conversion therefore follows the same level as in the whole
record. On commit ``cfc5275`` the parts were four of four conversions, and ``make
tolerance`` gave 0 LSB in every part, 5.6 min for the four parts on four cores
beside a converter run. A part of four conversions at ff_85C_1v89 took 148 s at
the deck's tolerances with ``xtrtol`` 1 and 286 s for its repeat at reltol 1e-5,
and 98 s and 178 s with ``xtrtol`` 5 in both. Eight shorter parts cost about a
quarter more CPU time than four, since each adds a dropped conversion, but they
fit between the transition runs at the end of the sign-off (CI profile below).

CI profile
~~~~~~~~~~

``.ci/run`` on a clean clone of commit ``e83bbff``, with an empty HOME, on the
otherwise idle 8-core machine, took 29 min 45 s and ended SIGNOFF PASS for both
configurations. Installing, building and the tests took 29 s. The times below
are minutes from the start of the spec group of ``signoff/hoysar.toml``, read
from the first and last files written in each run folder:

.. list-table::
   :header-rows: 1

   * - Runs
     - Start
     - End
     - Minutes a run
     - CPU-minutes
   * - 11 sampler runs (locked)
     - 0 to 3.0
     - 2.4 to 5.5
     - 2.4 to 2.6
     - 27.2
   * - 6 stress runs (locked) and 2 half-step repeats
     - 2.4 to 2.5, repeats 12.5 and 12.7
     - 3.0 to 3.1, repeats 14.2
     - 0.5 to 0.7, repeats 1.5 and 1.7
     - 6.8
   * - 8 converter runs (locked)
     - 3.0 to 5.5
     - 7.5 to 10.4
     - 4.4 to 5.0
     - 38.3
   * - 3 model runs (locked)
     - 7.5 to 7.9
     - 13.6 to 13.9
     - 6.0 to 6.3
     - 18.5
   * - 3 agreement runs (locked)
     - 7.9 to 9.9
     - 13.8 to 15.9
     - 5.8 to 6.2
     - 18.0
   * - logic and flow (locked)
     - 9.9, 10.4
     - 10.4, 11.7
     - 0.4, 1.3
     - 1.7
   * - cdac_step, clock_phases, comparator, 3 runs each
     - 10.4 to 12.2
     - 10.6 to 12.7
     - 0.1 to 0.5
     - 3.1
   * - 6 transition runs
     - 13.6 to 14.2
     - 19.1 to 19.9
     - 5.3 to 6.0
     - 33.2
   * - 8 tolerance runs
     - 14.2 to 19.5
     - 17.7 to 22.9
     - 3.3 to 3.5
     - 27.3

The last locked run started at 9.9 minutes and ended at 15.9, and the spec
group ended at 22.9 minutes. Its runs add up to 174 CPU-minutes. The faults
followed for 6.4 minutes: the model bench at the three corners with the DAC's
planted fault, 6.3 minutes a run, and the logic bench. The switch's
configuration ran beside them and ended first.

A repeat on a clean clone of ``f127860``, which changes only documents, took
31 min 7 s: the spec group 24.2 minutes and the faults 6.4. Every run was about
5% slower (182.9 CPU-minutes against 174.1), the locked runs ended at 17.1
minutes, and every figure was the same.

Input common-mode range
-----------------------

The input common-mode range is 0.80 V to 1.00 V, half of every supply with a
driver's tolerance of 0.1 V (Design review, R18). The ``converter``,
``transition``, ``sampler`` and ``stress`` benches drive the input about the
parameter ``vcm``, which a row's ``at`` or ``signoff sim --at vcm=...`` sets. It
is 0.9 V in every deck but ``stress``, which drives the top of the range (below).
At 0.9 V the ``sampler`` run at tt_27C_1v80 and the ``stress`` runs at
ff_85C_1v89 and -40 C print the same figures as the decks before ``vcm``, and
the ``transition`` run at tt_27C_1v80 makes the same 21 conversions.

Comparator over the range
~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator bench decides +/-0.2 mV at the input's common mode (``vcm``, 0.9 V),
at the later decisions' common mode 0.45 V above it, at the bottom of the range
(0.80 V), at the top plates' common mode for the top of the range (1.45 V) and
50 mV below the range (0.75 V). It times +/-2 uV at the first four, against the
plan's budget of 30 ns. The decision rows take the worst of the first four, at
-40 C and 85 C on every corner, and ``comparator_errors`` counts every wrong or
late decision of 0.2 mV, 0.75 V included. From ``signoff sim signoff/hoysar.toml
comparator --corner tt_27C_1v80,ss_n40C_1v71,ff_85C_1v89 --samples 0`` on commit
``8d70d60`` (schematic comparator, decision times in ns):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - 0.9 V
     - 1.35 V
     - 0.80 V
     - 1.45 V
     - 0.75 V
     - 2 uV, worst
     - ``power_uw``
   * - tt_27C_1v80, -40 C
     - 10.35
     - 6.77
     - 13.20
     - 6.78
     - 15.52
     - 15.28
     - 24.38
   * - tt_27C_1v80, 85 C
     - 12.51
     - 8.71
     - 14.94
     - 8.64
     - 16.69
     - 16.44
     - 22.89
   * - ss_n40C_1v71, -40 C
     - 14.39
     - 9.66
     - 18.56
     - 9.81
     - 22.03
     - 21.65
     - 25.30
   * - ss_n40C_1v71, 85 C
     - 17.32
     - 12.42
     - 20.79
     - 12.49
     - 23.31
     - 23.05
     - 23.63
   * - ff_85C_1v89, -40 C
     - 7.57
     - 4.88
     - 9.55
     - 4.83
     - 11.12
     - 10.85
     - 23.53
   * - ff_85C_1v89, 85 C
     - 9.14
     - 6.23
     - 10.85
     - 6.12
     - 12.07
     - 11.84
     - 23.61

Every decision was right and in time. The slowest, 20.79 ns at 0.80 V, is set by
ss_n40C_1v71 at 85 C, and the 2 uV budget's worst, 23.05 ns, by the same corner.
The comparator of ``d611fe5`` gave no decision within its half cycle at 0.80 V and
0.75 V at ss_n40C_1v71 and -40 C (4 wrong or late decisions, and 2 of 2 uV).
The comparator bench's run takes about 1 minute, against 0.5 minute before.

A shorter exploration deck with the same plates, loads and clock, run outside
the sign-off on the same comparator at ss_n40C_1v71, still decided 0.2 mV within
30 ns at 0.70 V (27.5 ns at -40 C, 26.8 ns at 85 C), so the point where the MSB
decision runs out of time lies about 100 mV below the range.

The price of the low-threshold pair is kick and a little power. The common-mode
kick at 1.35 V is -13.7 mV at ss_n40C_1v71 and -40 C (-6.0 mV before) and up to
-19.7 mV at ff_85C_1v89 and -40 C. The differential kick near threshold stays
below 0.0002 LSB without mismatch, and the plates 0.27 V apart kick 1.57 mV
(0.45 mV before). The comparator bench's supply power rose from 22.3 uW to
25.3 uW at ss_n40C_1v71 and -40 C.

Converter at both ends
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/hoysar.toml converter --corner ss_n40C_1v71 --samples 0
--at vcm=0.8,1.0`` on commit ``8d70d60``, the comparator's slowest corner, with the
switch from its extracted layout. Both ends read the same sixteen codes (92 92
212 212 332 332 452 452 571 572 691 692 811 812 931 932), a code error of
0.465 LSB, an LSB of 1.6677 mV and an offset of 511.5 codes. The power is
25.96 uW at 0.80 V and 26.83 uW at 1.00 V.

Stress at both ends
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/hoysar.toml stress --corner ff_85C_1v89 --samples 0 --at
vcm=0.8,1.0 --at temp=-40`` on commit ``249b023``, and the same command without
``vcm`` for 0.90 V. As in every stress run on this page, the switch is simulated
from its extracted layout, and the DAC, comparator and clock phases from their
schematics:

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - 0.80 V
     - 0.90 V
     - 1.00 V
   * - ``peak_v``
     - 1.91382
     - 1.91381
     - 1.91379
   * - ``peak_vds_v``
     - 1.92619
     - 1.91381
     - 1.91379
   * - ``dac_peak_v``
     - 1.91004
     - 1.91343
     - 1.91595
   * - ``bottom_lowest_v``
     - -0.10452
     - -0.10449
     - -0.10452

The switches' oxide peak (``xcharge``, gate to top plate as tracking starts)
does not follow the common mode. The DAC devices' oxide peak is 2.5 mV higher at
1.00 V, so the stress deck drives 1.00 V unless a row sets ``vcm``. The
drain-to-source peak is 12.4 mV higher at 0.80 V, where ``xpass_hold`` (drain on
``pass_gate``, source on VDD) sets it at the sampling edge, so the row
``switch_vds_low_cm`` holds the same 1.95 V limit at 0.80 V, at -40 C and 85 C on
every corner. The same command at 0.80 V on all three corners and at -40 C and
85 C (``--corner tt_27C_1v80,ss_n40C_1v71,ff_85C_1v89 --at vcm=0.8 --at
temp=-40,85``) gives ``peak_vds_v`` from 1.7593 V (ss_n40C_1v71, 85 C) to
1.9262 V (ff_85C_1v89, -40 C).

At the slow corner the top of the range matters more. ``signoff sim
signoff/hoysar.toml stress --corner tt_27C_1v80,ss_n40C_1v71,ff_85C_1v89
--samples 0`` on commit ``ec6c200`` gives, at the stress deck's 1.00 V, an oxide
and drain-to-source peak of 1.942 V at ss_n40C_1v71 and -40 C, against 1.879 V at
0.9 V in the CI run on ``e83bbff``. It is the gate-discharge clamp's gate to source
(``xclamp``, and ``xcascode``'s drain to source with it) as the boosted gate falls
at the sampling edge, because the clamp's gate follows the input plus the boost.
tt_27C_1v80 gives 1.887 V at -40 C. The half-step repeat moves the peak by
0.006 mV at ss_n40C_1v71, so ``stress_convergence`` runs there too. Those runs were
at each corner's own supply. At 1.89 V the same clamp reached 1.958 V on the slow
corner, so the cascode of the gate discharge is now 4 um (Design failures, Clamp
over 1.95 V at the top of the supply). In the CI run on commit ``f23a522`` the
clamp's peak is 1.901 V at ss_n40C_1v71 with 1.71 V and -40 C, and the highest
oxide voltage 1.917 V there with 1.89 V, at the start of tracking.

MSB search with both histories
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows ``msb_dnl_low_cm`` and ``msb_history_low_cm`` share one ``transition``
run at 0.80 V on ss_n40C_1v71 with ``history = 1`` (``doc/model.rst``,
Transition levels about mid-scale). With the comparator of commit ``d611fe5``,
``signoff sim signoff/hoysar.toml transition --corner ss_n40C_1v71 --samples 0
--at vcm=VCM --at history=1`` on commit ``249b023``, one run beside other work:

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.75 V
     - 0.80 V
   * - conversions
     - 35, 14 of them history
     - 55, 16 of them history
   * - ``search_minutes``
     - 8.17
     - 12.56
   * - ``msb_history_lsb``
     - 1
     - 1
   * - ``msb_dnl_lsb``
     - not printed: the search for T512 is not monotonic
     - 0.2681
   * - ``msb_hysteresis_lsb``
     - not printed
     - 0.4219

At 0.75 V every conversion near T512 read 512 after a code ending in 1 and 511
after one ending in 0. The bench printed ``msb_history_lsb`` alone, so
``msb_dnl_low_cm`` was not measured and failed. At 0.80 V the levels from -0.27 LSB to +0.16 LSB did so,
and ``msb_dnl_low_cm`` alone would have passed. On tt_27C_1v80 at 0.80 V, where
the decision is in time, the search took 26 conversions, 5 of them history, and
6.56 minutes, against 21 conversions and 5.04 minutes for ``msb_dnl`` at 0.9 V
with ``history = 0`` beside it.

With the low-threshold comparator of ``8d70d60`` the same search at 0.80 V on
ss_n40C_1v71 (``signoff sim signoff/hoysar.toml transition --corner ss_n40C_1v71
--samples 0``) took 26 conversions and 6.02 minutes beside other runs, and gave
``msb_history_lsb`` 0, ``msb_dnl_lsb`` 0.0238 and no hysteresis. The plain
search at 0.9 V on the same corner gave 0.0712 LSB in 21 conversions and
4.80 minutes.
