Design failures
===============

Each entry is a failure met while building Hoysar, with its cause and its fix.
Figures name the run that showed them; all come from schematic simulation.

DAC release lost in the SAR logic
---------------------------------
:Seen: the first cut of the SAR logic never released the bottom plates at the start of
       cycle 1 when a decision was registered in the same clock edge's block.
:Cause: a later non-blocking assignment to the same DAC register in the same ``always_ff``
        block overrode the release.
:Fix: the release and the decision updates are now exclusive branches of one if/else.

Verilator build that fails but exits 0
--------------------------------------
:Seen: ``ngspice vlnggen`` with SystemVerilog sources wrote a library named ``.so`` and
       returned status 0 even when a compile step had failed.
:Cause: vlnggen names its library after the first ``.v`` source and does not pass on
        the compiler's status.
:Fix: the Makefile renames ``.so`` to ``sar_logic.so``; a failed build leaves no ``.so``,
      so the rename stops make.

Control-language traps in the converter bench
---------------------------------------------
:Seen: codes read one conversion late, and ``{vdd}`` rejected inside ``.control``.
:Cause: a failed ``meas`` keeps its previous value; the control language has no
        ``round()`` and does not expand deck parameters.
:Fix: every looped ``meas`` result is ``unlet`` before it is measured again, codes are
      rounded as ``floor(x + 0.5)``, and the supply is read from a saved node.

Weak pull-downs alone cannot settle the MSB step
------------------------------------------------
:Seen: ``cdac_step`` bench at tt_27C_1v80: with only the weak pull-downs holding the
       other bits of a side sampled at 0.685 V, the top plate is still 2.29 mV from its
       final value 25 ns after the MSB edge (``msb_error_weak_mv``), against a budget of
       0.84 mV. The other bottom plates are carried up by the MSB step and the weak
       devices take several nanoseconds each to pull them back.
:Cause: the pull-downs were sized only for a slow release at the start of tracking.
:Fix: each bit has a second, strong pull-down in series with an enable on ``phisb``,
      so it acts only while the switch holds. The same bench then prints
      ``msb_error_mv = 0`` (below the bench's 1 uV resolution) at tt_27C_1v80, and the
      release at the start of tracking still takes 25 ns with a 64 mV dip.

Input present before the supply
-------------------------------
:Seen: the first stress run held the input at 1.3 V while VDDA ramped up from zero;
       the operating point drew 7 mA from the input source.
:Cause: the main switch's isolated p-well sits at the input and its deep n-well at
        VDDA, so an input above VDDA forward-biases that junction.
:Fix: none in the circuit: it is the junction the isolation needs. The stress bench
      brings the input up with the supply, and the datasheet's absolute ratings must
      keep the input within VDDA + 0.3 V.

Timestep collapse at the sampling edge
--------------------------------------
:Seen: the first sampler and converter runs stopped with "timestep too small" at a
       sampling edge (1.25 us in the sampler, 145 ns in the converter), after more
       than ten minutes. The switch alone with a 3 pF load showed it whenever the input
       sat near 1.3 V, and took 41 Newton iterations a time point below that.
:Cause: the kit's isolated p-well to deep n-well diode model
        (``sky130_fd_pr__model__parasitic__diode_pw2dn``, which warns that its IKR is
        disabled) does not converge in ngspice 45 at these biases. The same deck with
        the three diodes taken out ran 1.4 us in 3 s at 3 iterations a point.
:Fix: each isolated well's junction is a fixed capacitor to VDDA of its estimated
      value (12 fF for the main switch, 10 fF for each of the others). The junction's
      leakage is left out. The sampler now runs in under 3 minutes and the converter
      in about 4.

Bottom plate of C3 below ground at the start of tracking
--------------------------------------------------------
:Seen: ``stress`` at tt_27C_1v80, 85 C: ``peak_v = 2.045`` V, across ``xpass_hold``
       (phis high against pass_gate) 0.6 ns after tracking starts, and 2.02 V at
       ff_85C_1v89.
:Cause: the bottom-plate reset let go of C3's bottom plate on the same edge that
        connects C3 to the gate. The gate's charge and the kick that pulls pass_gate
        down both came out of the floating bottom plate, which fell to -0.24 V and
        took pass_gate with it.
:Fix: the bottom-plate reset is driven by a copy of phisb whose falling edge is
      delayed by about 2 ns inside the switch (its rising edge stays fast, as R3
      needs), the reset device is 4 um, the connecting PMOS 1 um and the gate reset
      0.42 um. The bottom plate now dips 19 mV, and ``peak_v`` is 1.916 V at
      tt_27C_1v80, 1.840 V at ss_n40C_1v71 and 1.931 V at ff_85C_1v89.

Differential vectors in a measure
---------------------------------
:Seen: the converter and sampler runs finished their transients and then failed
       with "no such vector as v(sourcep,sourcen)".
:Cause: ``meas ... find`` in the control language takes a vector, not a
        differential probe.
:Fix: the difference is formed with ``let`` before the measurement loop.
