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
