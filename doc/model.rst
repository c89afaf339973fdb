Real-number model
=================

``model/hoysar_model.sv`` is a real-number SystemVerilog model of the analog
top level ``hoysar``. It runs in Icarus Verilog around the same
``rtl/sar_logic.sv`` that the transistor-level benches run through d_cosim, so
every decision, DAC move and output code comes from the product's own logic.
Its parameters are measured at each corner by the ``model`` and ``agreement``
benches, through the corner's models and the netlists that sign-off simulates
(the switch as its extraction, the kit's standard cells from their extracted
layouts, the DAC, comparator and clock phases from their schematics).

Equations
---------

When ``sample`` falls, the top plates hold the input difference
:math:`x_s = v_{inp} - v_{inn}` through the switch's static transfer, with
kT/C noise:

.. math::

   h = a_0 + a_1 x_s + a_2 x_s^2 + a_3 x_s^3 + n_{kT/C},
   \qquad \sigma_{kT/C} = \sqrt{2kT / C_{top}}

At each falling clock edge while ``conv`` is high, the comparator sees the held
difference, the input's feedthrough since the sample, and the steps of every
bit raised since the sample, each bit's step being its measured weight:

.. math::

   d_k = h + f\,(x(t_k) - x_s) + \sum_i w_{p,i} b_{p,i} - \sum_i w_{n,i} b_{n,i}

   c_k = \frac{v_{inp} + v_{inn}}{2} + \frac{1}{2}\Big(\sum_i w_{p,i} b_{p,i} + \sum_i w_{n,i} b_{n,i}\Big)

   \mathrm{comp} = \big[(1 + \kappa)\, d_k - V_{os}(c_k) + n_{cmp} > 0\big]

where :math:`V_{os}(c)` is the offset of the draw's comparator at common mode
:math:`c` (see Comparator mismatch), :math:`\kappa` is the differential part of
the comparator's kick, and :math:`n_{cmp}` is the comparator's input-referred
noise. ``comp`` holds between decisions, as the comparator's output latch does.
With monotonic switching the common mode :math:`c_k` of decision :math:`k` is
fixed by its number, from the input's own common mode at the MSB to about
0.43 V (half of alpha VREF) above it at the last, so a change of offset with
common mode moves the MSB transition against the others as an MSB weight error
would. Over the datasheet's input common-mode range of 0.80 V to 1.00 V the
decisions therefore span about 0.80 V to 1.43 V. The model bench drives 0.9 V,
and prints alpha VREF as ``alpha_vref_v``.

Parameters
----------

``model/parameters.py`` runs plain ngspice decks from ``model/decks/`` at the
corner, one at a time on one thread, checks every figure they print, and writes
``params.txt``. Nothing in it is typed in that a run at the corner can give. The
five block decks take about 45 s a corner, and the ``model`` bench adds 30 runs
of ``comparator_mismatch.sp`` (``--comparators``) of about 5 s each. The
``agreement`` bench leaves them out, so its parameter file holds an empty table
(``comparator_samples = 0``).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameters
     - Measured by
   * - ``sampler_a0_v`` to ``sampler_a3_per_v2``
     - ``sampler.sp``: the sampler bench's arrangement (only the sampling edges
       switch, the MSB of both sides raised after each sample) with nine DC
       levels from -0.8 V to +0.8 V. The held difference at the first decision
       instant is fitted with a cubic in the source difference.
   * - ``feedthrough``
     - ``sampler.sp``: two further samples whose source difference steps by
       0.4 V while the switches hold, each against an unstepped twin, read at
       the tenth decision instant.
   * - ``weight_p8_v`` to ``weight_n0_v``, ``attenuation``
     - ``weights.sp``: the transistor-level ``hoysar`` with its switches and
       the clocked comparator, bits driven through kit buffers as the logic
       drives them, in two conversions that raise the sides alternately as a
       real conversion near +/-0.29 V does. Each weight is the change of the
       top-plate difference from the decision instant before its move to the
       next one, so it is read as the next decision sees it, not settled.
   * - ``top_capacitance_f``, ``ktc_v``, ``unit_capacitance_f``, ``unit_sigma``
     - ``top_plate.sp``: an AC probe into one top plate in hold, and the kit's
       MIM parameters evaluated at the corner for the unit's drawn size.
       ``ktc_v`` is the difference's kT/C at the corner's temperature.
   * - ``comparator_offset_0v9_v``, ``comparator_offset_1v35_v``, ``kick_cm_v``, ``kick_ratio``
     - ``comparator.sp``: offset searches on held DAC top plates at 0.9 V and
       1.35 V common mode, and the kick of evaluations near threshold and with
       the plates 0.27 V apart. Without mismatch the offsets are a few uV.
   * - ``comparator_samples``, ``comparator_commons``, ``comparator_common_J_v``,
       ``comparator_K_offset_J_v``
     - ``comparator_mismatch.sp``, once for each of 30 comparators: the offset
       of one transistor comparator under the PDK's own mismatch models, searched
       at 0.9, 1.0, 1.125, 1.25 and 1.35 V common mode in turn. See Comparator
       mismatch.
   * - ``comparator_noise_v``
     - ``comparator_noise.sp``: a ``.noise`` estimate at the start of
       evaluation (clock high, pair drains at their reset level), weighted by
       the integration window and referred to the input, with the window taken
       from a transient of the comparator at the corner. The larger of the two
       common modes is used. ngspice's devices are silent in transient, so this
       is the only noise figure, and it is an estimate. It leaves out the
       latch's own noise, the reset's kT/C on the pair drains and the flicker
       noise below 1 kHz.

Capacitor mismatch
------------------

Each draw gives every unit capacitor of both arrays a relative error of
standard deviation :math:`\sigma_u`, the kit's MIM mismatch at the unit's
size. A bit of :math:`2^i` units then moves by :math:`\sigma_u / \sqrt{2^i}`,
and the sum of all the units' changes, the dummy's included, alters the
top-plate capacitance that divides every step:

.. math::

   w'_i = w_i \frac{1 + \sigma_u g_i / \sqrt{2^i}}{1 + (C_u / C_{top})\,\Delta N}

with :math:`g_i` standard normal and :math:`\Delta N` the change in unit counts.

Comparator mismatch
-------------------

Each of the 100 draws carries, besides its capacitor draw, one of 30 transistor
comparators measured at the corner under the PDK's mismatch models: draw
:math:`d` takes comparator :math:`d \bmod 30`. Its offset against common mode
is linear between the seven measured common modes: 0.8, 0.9, 1.0, 1.125, 1.25,
1.35 and 1.45 V. A decision outside them stops the model, and the parameter run
fails before the mismatch runs if the table does not span every decision of an
input between 0.80 V and 1.00 V, the last one placed at the input's common mode
plus half the sum of each bit's larger weight. kT/C and the ``.noise`` estimate
of the comparator's noise are drawn as before, from the nominal comparator.

Each comparator is one run of ``comparator_mismatch.sp`` through the corner's
header and netlist, with the header's ``MC_MM_SWITCH`` set to 1 and its seed
replaced by the comparator's own (101 to 130), so the same 30 comparators come
back at every run. Only this deck switches mismatch on. Its inputs are held as
``comparator.sp`` holds them: each top plate is driven between evaluations and
floats through each evaluation, and a binary search of the plate difference
finds the offset. In place of a whole ``cdac`` each input has one kit MIM
capacitor of the top plate's whole area, sized from the ``cdac`` netlist. The
search at 0.8 V starts at 16 mV and takes 14 steps, and each later search starts
from the last offset at 0.25 mV and takes 7 steps, so it reaches 0.48 mV from
the last offset and ends on a 3.9 uV step. The deck's common modes and steps are
filled in from ``COMMON_MODES`` and ``SEARCHES`` in ``model/parameters.py``. The
parameter run fails if a search ends out of its reach, or if any evaluation of a
search leaves the latch nodes less than half the supply apart 1 ns before the
clock falls, because the output latch may then keep the last decision and turn
the search the wrong way unseen.

The offset changes little with common mode, so the later searches are short.
On the comparator with the low-threshold pair (CI run on commit ``3611406``),
the largest change between neighbouring points over the 30 comparators is
0.20 mV up to 1.35 V (ss_n40C_1v71) and 0.248 mV from 1.35 V to 1.45 V (tt_27C_1v80
and ss_n40C_1v71), against the 0.48 mV that a later search can reach. The
offset moves fastest at the top of the table, and a comparator whose step there
doubled would fail the parameter run rather than give a wrong offset. On the
earlier comparator the same changes were 0.037 mV and 0.068 mV at tt_27C_1v80.
The 3.9 uV last step is 0.002 LSB and below the search's own time-step noise. On
the earlier comparator, against searches from 2 mV in 11 steps (a 2 uV last
step), the offsets at the common modes common to both moved by
at most 5 uV, the model's DNL and INL by 0.004 LSB and its SNDR by 0.01 dB at
tt_27C_1v80, and the 30 runs take 144 s against 149 s.

The following runs at tt_27C_1v80 back the deck:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - One comparator (seed 101) on MIM plates and on two ``cdac`` top plates,
       the comparator placed first in both decks so that it draws the same
       numbers
     - offset -3.9028 and -3.9058 mV at 0.9 V, -4.1799 and -4.1806 mV at
       1.35 V, a shift 2.3 uV apart
   * - The deck under the nominal header (``MC_MM_SWITCH=0``)
     - 1.1 uV at 0.9 V and 1.1 uV at 1.35 V, as ``comparator.sp``'s 0.5 and
       1.1 uV
   * - The same seed twice
     - every offset equal to the last digit
   * - Four comparators in one deck under one seed (an earlier form of the
       deck, with the comparators in instances of one subcircuit)
     - four different offsets (9.29, -1.47, 4.09 and 9.11 mV at 0.9 V), so the
       PDK draws its mismatch for each device instance
   * - The first of those comparators alone, and with one or three others
     - its offsets within 20 uV of each other, the time-step noise of the
       search

The ``model`` bench prints the comparators' offset shift between 0.9 V and
1.35 V (``comparator_shift_sigma_mv`` over the 30, ``comparator_shift_worst_mv``
and the comparator that sets it).

Records and figures
-------------------

The ``model`` bench runs 100 draws with fixed seeds. Each draw converts a
coherent record of 4096 samples of the specification's input, -0.5 dBFS of
1.6 Vppd at 57/128 of the sample rate (32 periods of the 128-sample pattern),
with kT/C and comparator noise from seeded generators, and gives ``sndr_db``
and ``sfdr_db`` from ``measure/spectrum.py``. Because the record repeats its
pattern, the codes' deterministic error lands on every 32nd bin while noise
spreads over all of them. With noise off, the same draw's 1023 transition
levels give ``dnl_lsb`` and ``inl_lsb`` (endpoint fit) from
``measure/linearity.py``. Each level is found from one conversion near it: the
margin of the decision that separates its two codes gives the exact input at
which that decision flips. The bench prints the worst figure over the draws,
and the draw and the comparator that set it (``worst_dnl_draw``,
``worst_dnl_comparator`` and so on). The plan's design aims, 0.35 LSB of DNL
and 59 dB of SNDR, are printed beside the rows as ``dnl_aim_lsb`` and
``sndr_aim_db``. They gate nothing. Draw 0 is also recorded through an ideal switch with
the same noise, which splits the switch's distortion from the noise floor.

What the model leaves out
-------------------------

The sampler is its static transfer at the first decision instant plus a
linear feedthrough. Its tracking bandwidth, whose time constant is a few
nanoseconds against the tone's 2.2 us period, is not modelled. The
comparators are 30 samples, so the worst of 100 draws sees the comparator
spread only as far as 30 samples reach, and each comparator's capacitor draws
share it. The comparator's noise and kick are the nominal comparator's. The
weights are measured on one path of the top plates' common mode, that of a
conversion near +/-0.29 V.

Agreement
---------

The ``agreement`` bench converts the converter bench's sixteen DC inputs on the
transistors, in a converter transient of its own, and in the model with that
corner's parameters and noise off, and prints the largest code difference. The
model then takes no mismatched comparator: its offsets are those of
``comparator.sp`` on the same netlist as the converter transient.

Transition levels about mid-scale
---------------------------------

The ``transition`` bench finds, on the transistors, the inputs at which the
code reaches 511, 512 and 513 (T511, T512 and T513), so that an offset shift
of the comparator between the MSB decision and the later ones, or an MSB weight
error, shows as the widths of codes 511 and 512. It runs the converter bench's
circuit, logic and sources, with the input set by the deck's control section
in cycle 15 of each conversion for the next one, from the code just converted.

The first conversion, at 0 V, is dropped, and its code places a window 1.5 LSB
wide about T512. Conversions at +0.4 V and -0.4 V follow and give the LSB used
for every width (0.8 V over their code difference). Each level is then
bracketed to within 0.05 LSB from both approaches:

.. list-table::
   :header-rows: 1

   * - approach
     - conversion before each search conversion for T(k)
   * - from below
     - code below k
   * - from above
     - code k or more

The code of the last conversion decides the approach of every level for the
next one, so the deck converts for the first open search of T512, T511 and
T513 on the side that this code gives. A conversion at -0.4 V or +0.4 V
conditions the next one only when none of them is open. Each approach keeps a
measured bound on each side of its level and a guessed window, which is the
other approach's window wherever the two agree. The window is bisected, and
once it is within 0.05 LSB, the ends that were only guessed are converted on
this side. A guess that a conversion contradicts moves out by 1/16 LSB, then
by twice as much each time. T511 and T513 start in windows 0.38 LSB wide,
1 LSB below and above T512.

Every search conversion bounds all three levels, each from the side that the
code before it gives, whichever level it was aimed at. ``measure/transitions.py``
does the same from the logged conversions. It takes each level as the middle of
the bracket that the codes give (the highest input below k and the lowest at or
above it), and fails a search that is not monotonic, that is wider than
0.05 LSB, or whose aimed conversions do not follow its approach. The gain and
conditioning conversions bound nothing. At a corner T512 sits on 0 V, and
there the gain conversion read 511 after the one at +0.4 V while a search
conversion read 512 after code 513, both from above. The bench prints the widths of codes 511 and 512 from each approach,
``msb_dnl_lsb`` (the largest width error of either code from either approach),
``msb_hysteresis_lsb`` (the largest shift of any of the three levels between
the approaches) and ``search_conversions``.

The input common mode is the bench parameter ``vcm``, 0.9 V unless a row sets
it. A late MSB decision repeats the comparator's last decision, which is bit 0
of the code before, so with ``history = 1`` every level that the T512 search
converted is converted again once the searches close, until it has followed a
code ending in 1 and one ending in 0. The deck takes the levels in an order
that lets each code set up the next, and converts a level whose last code ends
in the other bit only when no level still lacks the present history. These
conversions bound nothing. The deck allows two of them for each level and four
more, and fails beyond that. ``measure/transitions.py`` sorts every conversion at a T512 level
by bit 0 of the code before it and fails when a level lacks either history. The
bench prints the largest code difference between the two as
``msb_history_lsb``. The T512 levels lie within a fraction of an LSB of the MSB
threshold, where the decision is slowest, so a late decision shows there
first. A late decision can make a search non-monotonic or keep it from
closing. The probed levels then still get both histories, and the bench prints
``msb_history_lsb`` before it fails.

The ``model`` bench prints the model's levels about mid-scale, found with noise
off and no draw from the comparator's decision margins (``model_tb.sv`` with
``+msb``), with that run's parameters. Its LSB comes from its own codes at
+/-0.4 V, so ``model_msb_dnl_lsb`` is measured as the transistors' is. Note
that the two benches hold the same devices only at a corner. ngspice draws each
device's mismatch from the sample's seed in the order in which it expands the
netlist, so in a mismatch sample the parameter decks hold other devices than
the transition deck (Design failures, Same sample, different devices).

Results
-------

The model rows at each corner, and the parameters that the ``model`` bench
measured in the same run, are in the datasheet (Electrical characteristics).
