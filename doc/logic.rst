SAR logic
=========

``rtl/sar_logic.sv`` sequences one conversion in 16 cycles of the 16 MHz clock:
``sample`` is high in cycles 0 to 3, ``conv`` in cycles 4 to 13, the comparator
decides at the falling edge of cycles 4 to 13, and after each of the first nine
decisions one capacitor of the lower side rises at the next rising edge. The code
is registered and ``valid`` pulses in cycle 14. Reset holds every output low, and
cycle 0 of the first conversion starts on the second rising edge after release.
The logic's ``comp`` input is ``compn`` through a sky130_fd_sc_hd__inv_1, and
``compp`` drives an equal inverter as its load.

The comparator may take up to 30 ns after the falling edge, so ``comp`` settles
only 1.25 ns before the rising edge that takes it. In the RTL it therefore passes
exactly one gate, ``sar_pick`` (an inverting multiplexer kept as its own block so
that synthesis cannot merge it), into each of the 19 registers that take it. The
n side of the DAC and the last code bit are registered inverted for that.

Bench and reset test
--------------------

``benches/logic_tb.sv`` runs the logic around the real-number model without
parameters, whose transfer is then ideal. It checks every output twice in every
cycle against the cycle table, every code against
:math:`\mathrm{clamp}(\lfloor x / 1.5625\,\mathrm{mV} \rfloor + 512, 0, 1023)`, and
that no output changes away from a rising edge or a reset. Most inputs are seeded
random DC levels at least 2% of an LSB from a threshold, and the rest are
over-range, exactly +0.8 V or -0.8 V, or inside the clip codes. The level for the
next conversion is set in cycle 15.

The reset test powers up with ``clk``, ``rst_n`` and ``comp`` unknown, then asserts
reset in every cycle of a conversion and in both clock phases, and checks three
conversions after each release. Once reset has first been asserted, every output
bit found unknown at any change of an output or of the clock is counted in
``reset_unknowns``.

``benches/logic.py`` runs the bench on the RTL and again on Yosys's gate netlist of
it, in which an unknown passes through the gates instead of taking an ``if``
statement's else branch, and prints the sums. Run it with:

::

   make logic

Flow
----

``flow/run.sh`` takes the RTL through the kit's stock OpenROAD flow (sky130hd,
Yosys with ``read_slang``) in a work folder, then times the routed block with its
extraction in OpenSTA and prints the routing violations and the worst setup and
hold slack. Run it with:

::

   make flow

The flow repairs at its slow and fast corners. The timing report adds the hot slow
Liberty, because at 1.60 V the cold one is the slower in this block. Every delay
is derated by 5%, early and late.

===========  ====================================  ================================
corner       Liberty                               bounds
===========  ====================================  ================================
slow         ``ss_n40C_1v60``                      1.71 V, -40 C
slow_hot     ``ss_100C_1v60``                      1.71 V, 85 C
fast         ``ff_n40C_1v95``                      1.89 V, -40 C
===========  ====================================  ================================

The port budgets of ``flow/sar_logic.sdc`` follow the analog blocks:

=====================  ==========================  ==========================================
port                   budget                      reason
=====================  ==========================  ==========================================
``comp``               61.25 ns after the edge     falling edge plus the 30 ns comparator row
                       (at least 31.25 ns)         ``comparator_decision_logic``
``dacp``, ``dacn``     4 ns, 20 fF                 the array settles in 25 ns before the
                                                   falling edge
``sample``, ``conv``   4 ns, 10 fF                 they must settle before the falling edge
``data``, ``valid``    31.25 ns, 50 fF             half a cycle for the user's wiring
``rst_n``              10 ns, no hold check        asynchronous; only ``running`` acts on
                                                   its release
=====================  ==========================  ==========================================

Results
-------

The figures below come from ``signoff sim signoff/hoysar.toml logic`` and
``signoff sim signoff/hoysar.toml flow`` on commit ``3ddfb73``, and the whole
``.ci/run`` on a clean clone of commit ``eaa95c5`` gave the same counts and
slacks. The bench runs the
model and the zero-delay RTL and gate netlist, and the flow times the routed
block's own extraction.

=================================  ========  ==============================
figure                             limit     result
=================================  ========  ==============================
failed checks (5098 conversions)   0         0 on the RTL, 0 on the gates
unknown outputs after reset        0         0 on the RTL, 0 on the gates
routing violations                 0         0
worst setup slack                  0 ns      0.436 ns, slow (comp to dacp)
worst hold slack                   0 ns      0.279 ns, fast
cells, taps and fill left out                186, 36 of them registers
cell area, taps included                     2163 um2 on a 74.8 um square die
=================================  ========  ==============================

The bench takes about 22 s and the flow about 77 s of wall time on this machine.
The planted fault ``tests/faults/logic_cycle12_bit.patch`` ends the DAC steps one
cycle early. On a patched copy the bench reports 95874 failed checks.
