Hoysar datasheet
================

Hoysar is a 10-bit, 1 MS/s differential successive-approximation ADC, delivered
as hard IP for SKY130 with 1.8 V devices and sky130_fd_sc_hd logic. Each input
is sampled by a bootstrapped switch onto the top plate of a binary capacitor DAC.
A StrongARM comparator makes ten decisions, and synthesisable SAR logic steps
the DAC and delivers an offset-binary code 16 clock cycles after the conversion
starts. The sampling switch keeps the gate-to-source, gate-to-drain and
gate-to-bulk voltage of every one of its devices at or below 1.95 V on every
edge, at the top of a 1.89 V supply, so the converter can sit on a 1.8 V rail
for the life of a battery product.

Features
--------

- 10 bits at 1 MS/s from a 16 MHz clock, 16 cycles a conversion.
- Differential input of 1.6 Vppd full scale, at an input common mode from 0.80 V to
  1.00 V (half of any supply in its range, +/-0.1 V).
- Bootstrapped sampling switches whose devices sit in isolated p-wells on a deep
  n-well, with the gate oxide and the drain-to-source voltage of every device held
  within 1.95 V at every corner.
- Top-plate sampling on a 512-unit MIM capacitor DAC a side, with monotonic,
  upward switching from a 1.2 V reference.
- StrongARM comparator with a low-threshold NMOS pair and an SR output latch, whose
  tail stops once it has decided.
- No trimming and no calibration.
- Analog supply plus reference power far below the specification's 150 uW (see
  `Electrical characteristics`_).

The block diagram and the list of blocks and their netlists are in the README.
The logic's ``comp`` input is ``compn`` through a sky130_fd_sc_hd__inv_1, and
``compp`` drives an equal inverter as its load.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``vinp``, ``vinn``
     - input
     - VDDA
     - Differential analog input. Each pin charges its DAC top plate (3.9 pF
       at tt_27C_1v80, 3.1 to 4.9 pF over the corners, from the model bench)
       through the sampling switch while the converter tracks.
   * - ``vref``
     - input
     - VREF
     - DAC reference, 1.2 V. It feeds only the DAC pull-ups, so its current is
       the reference's share of the power.
   * - ``clk``
     - input
     - VDDA
     - Conversion clock, 16 MHz. It is buffered inside the clock-phase block,
       which also clocks the logic.
   * - ``rst_n``
     - input
     - VDDD
     - Active-low reset of the logic, asserted asynchronously.
   * - ``data[9:0]``
     - output
     - VDDD
     - Conversion result, offset binary, ``data[9]`` first. Held from cycle 14
       of one conversion to cycle 14 of the next.
   * - ``valid``
     - output
     - VDDD
     - High for cycle 14, the clock cycle in which a new code appears on
       ``data``.
   * - ``vdda``
     - supply
     -
     - Analog supply of the switches, the DAC drivers, the comparator and the
       clock phases.
   * - ``vddd``
     - supply
     -
     - Logic supply.
   * - ``vss``
     - ground
     -
     - Common ground of the analog blocks, the reference and the logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Analog supply VDDA
     - 1.71 V
     - 1.80 V
     - 1.89 V
     -
   * - Logic supply VDDD
     -
     - VDDA
     -
     - Every bench runs VDDD at the VDDA level. The logic's outputs drive the
       analog blocks without level shifting.
   * - Reference VREF
     -
     - 1.2 V
     -
     - Simulated only at 1.2 V, through 10 ohm.
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
     -
   * - Input common mode
     - 0.80 V
     - 0.9 V
     - 1.00 V
     - Half of every supply from 1.71 V to 1.89 V, with +/-0.1 V for the
       driver. The MSB is decided at this common mode. The comparator bench
       also decides 0.2 mV at 0.75 V within 30 ns at every corner
       (Electrical characteristics).
   * - Differential input (``vinp`` - ``vinn``)
     - -0.8 V
     -
     - +0.8 V
     - 1.6 Vppd full scale. The code range extends to about +/-0.857 V.
   * - Each input
     - 0.4 V
     -
     - 1.4 V
     - Full scale at the ends of the common-mode range.
   * - Clock ``clk``
     -
     - 16 MHz
     -
     - 1 MS/s. Simulated with a 50% duty cycle and 200 ps edges through 50 ohm.
   * - Source impedance, each input
     -
     - 50 ohm
     -
     - Every figure was simulated with 50 ohm a side. A higher impedance has
       not been simulated.

The comparator resets while ``clk`` is high and decides at its falling edge, so
each half of the clock period is a timing budget: keep the duty cycle near 50%.

While the switches hold, the input must stay within a band below half the sample
rate. An input that steps after the sampling edge, as from a multiplexer switched
during the conversion, fails, and the code is wrong by many LSB. The main
switch's isolated p-well is tied to its input, so an input that rises more than a
junction drop above its held top plate before the DAC's first step, 62.5 ns after
the sampling edge, forward-biases the main switch's drain junction and charges
the plate. A signal band-limited below half the sample rate cannot rise that far
in that time.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Parameter
     - Min
     - Max
     - Note
   * - ``vinp``, ``vinn``
     - VSS - 0.3 V
     - VDDA + 0.3 V
     - At all times, power-up included.
   * - VDDA, VDDD
     -
     - 1.89 V
     - The top of the simulated range.
   * - Gate-oxide voltage of any 1.8 V device
     -
     - 1.95 V
     - The specification's rating. The switches hold it at VDDA up to 1.89 V.
       The DAC's pull-ups exceed it after a reset that aborts a conversion
       (Power-up and reset).

The input limits come from the wells of the sampling switch. The main switch sits
in an isolated p-well that is tied to its input, on a deep n-well whose ring is on
VDDA, so an input above VDDA forward-biases that junction and draws current from
the source. Below VSS, the junction between the input's diffusion and the
p-well of the boost capacitor's bottom plate, which is held at VSS while the
switch is off, starts to conduct. An input must therefore never be driven before VDDA is up.

The bootstrapped gate rides about kVDD above the input (1.69 V at 1.8 V, from the
boost capacitor's sizing in ``circuit/bootstrap_switch.sp``), so the oxide
voltages grow with the supply. They have been simulated up to 1.89 V, where the
worst device peaks at the value of the switch-stress row in the table below. A
higher supply has not been simulated and is not rated. The stress bench drives
full-scale steps about 1.00 V, the top of the common-mode range, where the switch's
gate-discharge clamp and the DAC devices peak highest, and a row drives them about
0.80 V, where the hold device's drain-to-source voltage peaks. The oxide figures
therefore hold for inputs within 0.4 V to 1.4 V a side. Inputs beyond that, up to
the limits above, have not been simulated for oxide stress.

Conversion timing
-----------------

A conversion takes 16 cycles of ``clk``, counted from the rising edge that starts
cycle 0. The logic registers everything on the rising edge of its clock, which is
``clk`` after two inverters of the clock-phase block.

::

   cycle   15   0    1    2    3    4    5    6     ...  12   13   14   15   0
   clk     /~~\_/~~\_/~~\_/~~\_/~~\_/~~\_/~~\_/~~\_ ... /~~\_/~~\_/~~\_/~~\_/~~\_
   sample  _____/~~~~~~~~~~~~~~~~~~~\______________ ... ____________________/~~~~
   phis    ______/~~~~~~~~~~~~~~~~~~~\_____________ ... _____________________/~~~
   conv    _________________________/~~~~~~~~~~~~~~ ... ~~~~~~~~~~\______________
   compare                             ^    ^    ^          ^    ^
                                      d9   d8   d7   ...   d1   d0
   valid   ________________________________________ ... __________/~~~~\_________
   data    === code before ======================== ... ==========X= new code ===

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cycles
     - What happens
   * - 0 to 3
     - ``sample`` is high and the switches track the input for 250 ns. The DAC's
       bottom plates keep the previous code until the start of cycle 1, and are
       then released to VSS on a slow edge.
   * - 4
     - ``sample`` falls at the rising edge that starts cycle 4, and the falling
       edge of ``phis`` that follows is the sampling instant (see below).
   * - 4 to 13
     - The comparator decides at each falling edge of ``clk`` (``d9`` to ``d0``
       above, MSB first). After each decision but the last, the logic raises one
       capacitor of the lower side at the next rising edge.
   * - 14
     - The code is registered on ``data`` and ``valid`` is high for the cycle.
   * - 15
     - Idle. The code stays on the DAC plates until cycle 1 of the next
       conversion.

The sampling instant is the falling edge of ``phis``. In the converter bench it
follows the rising edge of ``clk`` that starts cycle 4 by 0.87 ns at tt_27C_1v80
and 1.02 ns at ss_n40C_1v71 (timing probe, below). That delay includes the
logic's clock-to-output delay, which the bench models as a fixed 300 ps, so it
will move with the synthesised logic. Aperture jitter has not been simulated.

``data`` changes only at the rising edge that starts cycle 14, so you can read it
on any rising edge of ``clk`` from the one that ends cycle 14 (while ``valid`` is
high) to the one that starts cycle 14 of the next conversion. In the converter
bench ``valid`` rises 0.51 ns after ``clk`` at tt_27C_1v80, with the same fixed
300 ps in it. The routed logic is slower: its timing in the OpenROAD flow
(``make flow`` on commit ``3ddfb73``, without derate) puts ``sample`` 0.93 ns
after the logic's clock at the typical Liberty (1.85 ns slow, 0.61 ns fast) and
``valid`` 1.17 ns after it (2.37 ns slow, 0.80 ns fast). The converter benches
have not been run with those delays.

Power-up and reset
------------------

While ``rst_n`` is low the logic holds the converter idle: ``sample``, ``conv``
and ``valid`` are low, ``data`` is 0, and every DAC bit is low, so every bottom
plate is at VSS. Both switches are then off, and each boost capacitor charges to
VDDA through its recharge device. Hold ``rst_n`` low while VDDA and VDDD come up,
and keep the inputs within their absolute ratings throughout. The stress bench
ramps VDDA, VDDD, VREF and the inputs together from 0 V in 100 ns with the
switches off, and starts the first track 890 ns after the supplies are up. Its
oxide and bottom-plate figures cover that ramp.

Asserting ``rst_n`` takes effect at once and aborts a conversion in progress.
Its release is taken up by a single register on the next rising edge of the
logic's clock, and the first conversion's cycle 0 starts at the rising edge after
that. The first sampling instant therefore follows the sixth rising edge after
the release, and the first ``valid`` comes with the sixteenth. A release close to
a rising edge can delay the start by one cycle, and can leave that one register
metastable for part of a cycle. Release ``rst_n`` away from the rising edge of
``clk`` (on its falling edge, for example) if your system needs a known start.

The first track after power-up starts from top plates that are far below the
input (up to 0.74 V in the stress bench), and its oxide voltages are in the
stress figures.

After a reset that aborts a conversion, a top plate can start the first track
above a new, lower input while the DAC's strong pull-downs are off, because no
MSB is raised after the reset. That case fails: the plate's fall drags the bottom
plates below ground, and their pull-ups see more than the 1.95 V rating from gate
to drain.

The converter bench drops the first conversion after reset and judges only the
ones after it, so no row covers that code. In the timing probe the first and
second conversions of -0.7 V gave the same code (93 at tt_27C_1v80, 94 at
ss_n40C_1v71), but that is one input at two corners. Discard the first code after
a reset if your system can.

Output coding
-------------

The code is offset binary. ``data[9]`` is the first decision and is 1 when
``vinp`` is above ``vinn``. The code range spans +/-alpha VREF, where alpha is
the DAC's attenuation, so one LSB is alpha VREF / 512 (1.674 mV at
tt_27C_1v80, for alpha VREF of 0.857 V). Ideally, the code changes from k - 1 to
k at a differential input of (k - 512) LSB.

.. list-table::
   :header-rows: 1

   * - Differential input
     - ``data[9:0]``
   * - at or above +511 LSB (about +0.855 V)
     - 1023 (11 1111 1111)
   * - 0 to +1 LSB
     - 512 (10 0000 0000)
   * - -1 LSB to 0
     - 511 (01 1111 1111)
   * - below -511 LSB (about -0.855 V)
     - 0 (00 0000 0000)

Because the logic cannot make a code outside 0 to 1023, an input beyond the code
range reads 0 or 1023. That follows from the logic and has not been simulated on
transistors: the converter bench converts levels from -0.7 V to +0.7 V only. The
offset and gain are untrimmed. Over 30 mismatch samples at tt_27C_1v80 the
endpoint line's code at 0 V lay between 504 and 517.5 (the crossing and mismatch
record, converter ``offset_codes``).

Electrical characteristics
--------------------------

The table is generated by ``doc/datasheet_table.py`` from a run's
``spec/values.csv`` and the locked limits. Each value is the worst at that corner,
over the temperatures or the mismatch samples named beside it. "n/a" marks a
corner at which the row is not judged. The Source column says what was simulated.
Status says whether every value meets the limit. Only the last line of
``signoff run`` signs the design off. The run below ended SIGNOFF PASS for
``signoff/hoysar.toml`` and for the drawn switch's own configuration.

.. include:: electrical.rst

Other figures, from the benches' logs of the same run (``.ci/run`` on a clean
clone of commit ``f23a522``). Where a bench runs at -40 C and 85 C, the figure is
the worse of the two, and the switch's oxide figure is the worst of both
temperatures at 1.71 V and at 1.89 V:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt_27C_1v80
     - ss_n40C_1v71
     - ff_85C_1v89
     - Bench and netlist
   * - LSB (mV), from the endpoint fit
     - 1.6637
     - 1.6677
     - 1.6578
     - converter
   * - Analog supply plus reference power (uW)
     - 27.93
     - 26.29
     - 37.84
     - converter
   * - Drift of the held difference over the nine decision instants after the
       first (uV rms)
     - 250.0
     - 220.3
     - 283.4
     - sampler, extracted switch
   * - Largest oxide voltage in the 30 ns after the sampling edge (V), input
       at 1.00 V common mode
     - 1.893
     - 1.901
     - 1.892
     - stress, extracted switch
   * - Largest drain-to-source voltage of any switch or DAC device (V), input
       at 1.00 V common mode
     - 1.841
     - 1.901
     - 1.914
     - stress, extracted switch, DAC schematic
   * - The same, input at 0.80 V common mode (V)
     - 1.843
     - 1.792
     - 1.915
     - stress, extracted switch, DAC schematic
   * - Largest oxide voltage of any DAC device (V)
     - 1.823
     - 1.733
     - 1.915
     - stress, DAC schematic
   * - Dip of a top plate below its input as the DAC is released (V)
     - 0.075
     - 0.069
     - 0.078
     - stress, extracted switch
   * - Gap between ``phis`` and the comparator clock (ns)
     - 1.97
     - 2.38
     - 1.71
     - clock_phases, schematic
   * - Comparator decision time for a 0.2 mV input (ns), worst of 0.80 V,
       0.9 V, 1.35 V and 1.45 V common mode
     - 14.94
     - 20.79
     - 10.85
     - comparator, schematic
   * - Comparator decision time for a 0.2 mV input at 0.75 V common mode (ns)
     - 16.69
     - 23.31
     - 12.07
     - comparator, schematic
   * - Comparator decision time for a 2 uV input (ns), worst of the same four
       common modes
     - 16.44
     - 23.05
     - 11.84
     - comparator, schematic
   * - Comparator input-referred noise, 1.35 V common mode (mV rms),
       ``.noise`` estimate
     - 0.096
     - 0.070
     - 0.124
     - model bench, schematic comparator
   * - Comparator offset shift from 0.9 V to 1.35 V, sigma over 30 mismatch
       samples (mV)
     - 0.103
     - 0.124
     - 0.080
     - model bench, schematic comparator
   * - kT/C of the sampled difference (uV rms)
     - 45.9
     - 36.3
     - 56.4
     - model bench, top-plate capacitance by AC
   * - Top-plate capacitance (pF)
     - 3.926
     - 4.884
     - 3.114
     - model bench
   * - DAC attenuation alpha
     - 0.7102
     - 0.7119
     - 0.7079
     - model bench, bit weights on the whole top level
   * - Full-scale step on the top plate, alpha VREF (V)
     - 0.852
     - 0.854
     - 0.849
     - model bench
   * - Feedthrough of the input while the switches hold (per volt), for an
       input within the band below half the sample rate
     - 4.82e-4
     - 4.21e-4
     - 5.43e-4
     - model bench, extracted switch
   * - Model SNDR, median of the 100 draws (dB)
     - 60.99
     - 60.83
     - 60.47
     - model
   * - Model SNDR of draw 0, measured switch / ideal switch (dB)
     - 61.18 / 61.14
     - 60.91 / 61.07
     - 60.75 / 60.27
     - model
   * - Sampling instant after the rising edge of ``clk`` (ns)
     - 0.87
     - 1.02
     - not run
     - timing probe on commit ``a332d9d``, before the gate-discharge clamp

The draw-0 pair shows that the switch's distortion is far below the noise floor:
with the same noise, the ideal switch moves the SNDR by under 0.5 dB either way.
The timing probe is a copy of the converter deck of a specification run on
commit ``a332d9d`` (``signoff run signoff/hoysar.toml --only spec``), cut to the
first two conversions after reset with a 0.5 ns maximum step and probes on
``clk``, ``clkl``, ``sample``, ``phis``, ``phic`` and ``valid``, run with
ngspice outside the project. It has not been run since the switch's gate
discharge gained its clamp, which changes the gate's fall at the sampling edge, so
these figures may no longer hold.

The model and the transistors disagree by one code at two of the sixteen levels
at each corner, at the ends of the record (the first or second conversion and
the fifteenth or sixteenth, the agreement bench's log), which is the row's
limit.

Plots
-----

.. figure:: oxide_stress.png

   Largest gate-to-source, gate-to-drain and gate-to-bulk voltage over every
   device of both switches, through one sample period at ss_n40C_1v71 with 1.89 V
   and -40 C and the input at 1.00 V common mode, where the peak is highest, with
   ``phis`` and the input and top plate of the side that sets the peak. The lower
   row magnifies the three ``phis`` edges. Extracted switch, from the stress run
   at ss_n40C_1v71 with 1.89 V and -40 C in ``.ci/run`` on a clean clone of commit
   ``f23a522``, drawn by ``make plots``.

.. figure:: sampler_spectrum.png

   Spectrum of the 128 held top-plate differences at the MSB decision instant,
   for a -0.5 dBFS input at 445.3 kHz, at tt_27C_1v80. Extracted switch, without
   device noise, from the sampler run at tt_27C_1v80 in ``.ci/run`` on a clean
   clone of commit ``f23a522``, drawn by ``make plots``.

.. figure:: model_spectrum.png

   Spectrum of the model's codes for the draw with the lowest SNDR at
   tt_27C_1v80, the corner with the lowest model SNDR, 4096 samples with kT/C
   and comparator noise. Full scale is the code range (+/-alpha VREF), so the
   -0.5 dBFS input of 1.6 Vppd reads about -1.1 dBFS. From the model bench's
   run at tt_27C_1v80 in ``.ci/run`` on a clean clone of commit ``f23a522``,
   drawn by ``make plots``.

.. figure:: model_linearity.png

   DNL and INL (endpoint fit) of the model's draw with the largest INL at
   tt_27C_1v80, from its transition levels with noise off. The steps at the
   major transitions are that draw's capacitor mismatch and its comparator's
   offset shift with common mode. Same run.

.. figure:: bootstrap_switch_layout.png

   Drawn sampling switch, 36.55 um by 14.92 um, plotted from the GDS that
   ``layout/bootstrap_switch.py`` draws (``make layout-plot``). The converter's
   two switches are mirrored copies of this cell.

How the figures were obtained
-----------------------------

Every transistor-level figure comes from ngspice with the kit's device models at
the corner named. The sampling switch is simulated from its drawn layout,
extracted by Magic with capacitance only, wherever the Source column says
extracted layout. The sampler, stress and converter benches all use that
extraction. The DAC, the comparator and the clock phases are simulated from their
schematics, with junction areas and estimated wire loads. The kit's standard
cells (the DAC bit drivers, the logic's output buffers and the comparator's loads)
are taken from their extracted layouts. In the converter bench the logic is the
RTL itself, compiled by Verilator and run through d_cosim, with ideal bridges at
its boundary.

ngspice's devices are silent in transient. The sampler's spectrum and the
converter's codes therefore carry no thermal or flicker noise, and the SNDR of a
transistor-level run is not the converter's. The noise figures belong to the
real-number model, which adds kT/C noise and a comparator noise taken from a
``.noise`` estimate. Because ngspice has no periodic noise analysis, that
comparator noise is an estimate, not a simulation of the clocked circuit.

The isolated p-wells of the switch are simulated as the overlap capacitance to
the deep n-well that the extraction gives. Their junction leakage is left out, so
droop of the held top plates through leakage is not in any figure.

Rows marked model come from the real-number SystemVerilog model
(``model/hoysar_model.sv``, described in the document Real-number model). Its
parameters are measured at each corner by the ``model`` bench on the same
netlists as the transistor-level rows: the switch's static transfer and
feedthrough, each bit's weight read at the next decision instant on the whole
top level with the comparator clocked, the top-plate capacitance for kT/C, the
unit capacitor's mismatch from the kit, and the comparator's offset, kick and
``.noise`` estimate. Each model figure is the worst of 100 seeded draws. Each draw
carries its own capacitor mismatch and one of 30 transistor comparators, measured
at the corner under the kit's mismatch models with fixed seeds, whose offset is
interpolated at each decision's common mode between its values at 0.8, 0.9, 1.0,
1.125, 1.25, 1.35 and 1.45 V, which span every decision over the input
common-mode range. The comparators' noise and kick are those of the nominal
comparator.

The MSB transition is also measured on the transistors. The ``transition`` bench
finds the levels on either side of codes 511 and 512 with the converter's own
codes, approached from below and from above, at tt_27C_1v80 and in five mismatch
samples there. The ``model`` bench prints the model's figure for the same corner.

The logic rows come from an Icarus bench around the model with ideal
parameters, on the RTL and on Yosys's gate netlist, and from the kit's stock
OpenROAD flow with OpenSTA at the slow and fast Liberty and a 5% derate.

Open items
----------

These items stand open in the sign-off's pending list. Each is a budget of the
design's plan, not a row of the specification, and every row of the
specification is met. No release is cut while one stands.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Input feedthrough
     - The drift of the held difference over the decision instants (Other
       figures) is over the plan's 0.15 mV rms at every corner. The main
       switch's own overlap and junction carry most of it. The model applies
       its measured feedthrough at every decision.
   * - kT/C noise
     - 56.5 uV rms at ff_85C_1v89, where cap low gives 3.1 pF a top plate,
       against the plan's 0.05 mV. The model rows are met with it.
   * - Oxide margin
     - The switch's oxide peak meets the 1.95 V row at every corner at 1.89 V,
       but not the design's aim of 1.90 V there (1.917 V at ss_n40C_1v71).
   * - CI time
     - The sign-off of this IP took 41 min 40 s on 8 cores in the run above,
       over the plan's ceiling of 30 minutes and its budget of 160 CPU-minutes
       of benches and a 5-minute fault tail. It does not change the product.
