Design failures
===============

Each entry is a failure met while building Hoysar, with its cause and its fix.
Figures name the run that showed them, and say when they come from the extracted
layout rather than the schematic.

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
:Fix: each isolated well's junction was first a fixed capacitor to VDDA of its
      estimated value (12 fF for the main switch, 10 fF for each of the others), with
      its leakage left out. Since the switch was drawn, the schematic holds no
      capacitor and the extraction supplies the wells' overlap capacitance, still
      without the junction's leakage.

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

Delay device that kicked its own output
---------------------------------------
:Seen: with every MOSFET of the switch checked, the reduced stress deck (clock phases,
       both switches, 3.8 pF top plates, ff_85C_1v89, -40 C, 20 ps step) showed 2.50 V
       across ``xlate_up`` and ``xlate_down``: ``late_n`` fell to -0.61 V when phisb fell
       and rose to 2.46 V when it rose. The bench's hand-typed device list had left these
       four devices out (R10), so ``peak_v`` had not shown it.
:Cause: the 0.42/4 um PMOS that delayed the bottom-plate release had its gate on phisb.
        Its 14 fF of channel charge, formed and removed at each phisb edge, was shared with
        the 2 fF of ``late_n``.
:Fix: the delay is now a minimum PMOS charging a 4/5 um PMOS capacitor (about 170 fF)
      on ``late_n``, emptied by a 2 um NMOS at the hold edge. Two attempts with a
      long PMOS kept on as a resistor, in series with a minimum switching device, also
      failed: on the supply side, the switching device's channel charge lifted the middle
      node to 1.936 V against the resistor's grounded gate; on the output side, the
      resistor's channel forming as its source rose pulled ``late_n`` to -0.41 V.

Sampling edge drawing current into C3
-------------------------------------
:Seen: R9, and in the reduced deck at ff_85C_1v89 the gate rose 0.135 V above its tracked
       value and the bottom plate 0.19 V at each sampling edge.
:Cause: ``xpass_hold`` on phis turned on one inverter before the gate reset, while the
        boosted gate kept ``xpass_follow`` on.
:Fix: ``xpass_hold`` is gated by the switch's own gate, so it turns on only once the gate
      has fallen below VDD - |VT|. The gate now stays at or below its tracked value after
      the sampling edge (``gate_overshoot_mv`` about -7 mV on the schematic, -40 mV on
      the extraction).

Gate dipping below ground at the start of tracking
--------------------------------------------------
:Seen: with the phase buffers slowed so that phis rose as phisb fell, the reduced deck at
       ff_85C_1v89 showed the gate at -38 mV while ``pass_gate`` was still at 1.2 V, and
       1.935 V across ``xcharge``.
:Cause: the gate reset had let go before the kick pulled ``pass_gate`` down, so the
        charge coupled from ``pass_gate`` (through ``xpass_hold``, ``xconnect`` and
        ``xpass_follow``) landed on a floating gate.
:Fix: phis rises ahead of phisb's fall (the phisb predriver's pull-up is the weaker),
      and the gate reset is 0.84 um, so the gate is held while ``pass_gate`` falls.

Top plate left behind by the gate
---------------------------------
:Seen: a top plate at 0.9 V tracking a new input of 1.3 V (a conversion near mid-scale
       followed by one near full scale) put 1.949 V across the main switch, gate to
       drain, in the reduced deck at ff_85C_1v89. The stress bench never tracks upward
       from a converged top plate, so it did not show this.
:Cause: before the bottom plate is released the gate sits at about 1.8 V, which barely
        turns the main switch on from a 0.9 V top plate. The 0.42/0.15 um bottom-plate
        switch then raised the gate by the input in 0.4 ns, faster than the top plate.
:Fix: ``xbottom_track`` is 0.42/0.5 um, which spreads the rise over about 1 ns; the peak
      fell below 1.91 V. A longer release delay alone (2.3 ns) still gave 1.930 V.

Bumps on phis and phisb
-----------------------
:Seen: phisb 30 mV and phis 38 mV above VDD just before each falls, in the reduced
       stress deck (clock phases, both switches, 3.8 pF top plates, ff_85C_1v89,
       -40 C, 20 ps step, schematic), adding to the oxide voltage of every device that
       they drive.
:Cause: the buffers' drain overlap couples their fast input edge into the output while
        the output's pull-up still holds it.
:Fix: the phisb buffer is 2/4 um with a 0.42 um predriver pull-up; ``xpass_kick`` sits
      in the bottom plate's p-well, so the bump on phis no longer adds to a gate-to-bulk
      voltage.

Coupling between the switch's tracks
------------------------------------
:Seen: the first extracted switch with the re-sequenced circuit peaked at 2.013 V at
       ff_85C_1v89, -40 C, across ``xcharge``, and phisb rose 38 mV above VDD.
:Cause: the extraction put 2.0 fF between ``gate`` and ``pass_gate`` and 2.3 fF between
        phis and phisb, from neighbouring met2 tracks 0.16 um apart. ``pass_gate``
        falling pulled the gate 0.12 V below ground, and phis rising lifted phisb.
:Fix: the layout script orders the tracks so that those nets are never neighbours and
      leaves empty tracks between the clock nets: 0.95 fF and 0.40 fF remain.

Tap implants swapped
--------------------
:Seen: the first drawn switch failed LVS with unmatched well nets, and Magic reported
       n-tap rule errors.
:Cause: the tap's implant was chosen from the well type, which gave p-taps in n-wells.
:Fix: the implant follows the tap's own doping.

Input coupled onto the held top plate
-------------------------------------
:Seen: the first drawn switch had 1.49 fF from vin to vout and 536 uV rms of
       feedthrough in the sampler at tt_27C_1v80 (extracted).
:Cause: the vin and vout tracks were neighbours, and the vin tap's stub crossed vout.
:Fix: the vout track runs next to the row, with the main switch's tap on the input
      side: 0.53 fF.

Extra boost capacitance from the top-plate metal
------------------------------------------------
:Seen: 10.9 fF between the plates of C3 beyond its MIM units, in signoff's Magic
       extraction of the first drawn switch.
:Cause: one met4 sheet over the whole capacitor; Magic counts met4 over the MIM
        layer as coupling to the bottom plate.
:Fix: one narrow met4 strip over each column of units: 5.75 fF.

DAC bottom plates pulled below ground at the start of tracking
--------------------------------------------------------------
:Seen: R13; in ``cdac_step`` at ff_85C_1v89 (schematic) a side at code 0 tracking from
       1.3 V onto 0.5 V took ``bottom8`` to -0.52 V and put 2.41 V across its drivers.
:Cause: ``phisb`` had already disabled the strong pull-downs, so only the weak ones held
        the unraised bits' plates while the top plate fell 0.8 V.
:Fix: the strong pull-downs follow ``dac_hold``, which falls 14 to 25 ns after phisb
      while a code is on the plates. Tripling only bits 8 and 7 first left -0.18 V on
      bit 6, whose drive per unit was then the weakest; every strong pull-down now
      scales with its bit (24 um for bit 8). The lowest bottom plate is now -0.10 V.

Weak pull-down kicking its own plate
------------------------------------
:Seen: when a small bit rose, its 8 um long weak pull-down's gate charge took its plate to
       -0.70 V, and the strong path's middle node with it: 2.12 V across ``xenable0``
       at ff_85C_1v89 (schematic).
:Cause: a long device's channel charge against a 5 fF plate.
:Fix: the weak pull-downs of bits 4 to 0 are 4 um down to 0.25 um long. That exposed the
      drivers' overshoot above VDD on the lightly loaded ``bn`` lines (1.989 V at a
      20 ps step), which a 1 by 8 um MOS load on each driver gate holds under 20 mV.

Held plates at the first track after power-up
---------------------------------------------
:Seen: holding the plates also when no code was on them raised the main switch's
       gate-to-drain voltage at the first track from 1.889 V to 2.028 V (ff_85C_1v89,
       -40 C, 10 ps step, schematic).
:Cause: after power-up the top plates start below the input, and the switches then
        charged the whole array at once.
:Fix: ``dac_hold`` stays up only while either MSB is raised, and falls with phisb
      otherwise.

DAC hold ramp kicked past the rails
-----------------------------------
:Seen: the hold ramp inside the clock phases reached 1.997 V and -0.074 V (stress bench,
       extracted switch, ff_85C_1v89, -40 C), across the gate of the inverter that it
       drives.
:Cause: the same channel-charge kick as the switch's first release delay: a 0.42/4 um
        PMOS gated by phisb into a 2/4 um capacitor.
:Fix: 0.42/1.5 um into a 5/4 um capacitor: 1.926 V at 0.42/2 um into 4/4 um in the
      same run, and 1.913 V and -0.022 V as drawn. The delay is about 13.5 ns at ff.

Comparator kick read in steps of 1 uV
-------------------------------------
:Seen: the first comparator bench with held plates printed the differential kick in
       steps of 1 uV at tt_27C_1v80 (schematic).
:Cause: ``meas`` keeps six digits, and the kick was taken as the difference of two
        plate voltages near 1 V.
:Fix: the bench reads the plate difference directly.

Offset search on the wrong period
---------------------------------
:Seen: the comparator's offset search stepped every 66.6 ns instead of 62.5 ns.
:Cause: an ngspice PWL with ``r=`` repeats from that time to its last point.
:Fix: the last point sits 62.5 ns after the repeat time. The offset is also read 8 ns
      after the last decision, after the search's final half step.

Mismatch and crossing targets stopping before their summary
-----------------------------------------------------------
:Seen: ``make crossings`` stopped at the first missed row without writing its summary.
:Cause: ``signoff sim`` exits 1 on a missed row, and ``pipefail`` ended the recipe.
:Fix: the recipe keeps the status, runs everything, writes the summary and fails at
      the end.

Drift record cut to the first record's length
---------------------------------------------
:Seen: the sampler's record of all ten decision instants came out with 128 values
       instead of 1280 (``signoff sim ... sampler`` at tt_27C_1v80), and the post
       script refused it.
:Cause: ``wrdata`` cuts every vector to the length of the first vector of its plot.
:Fix: that record is written from a plot of its own. The instants are now spread
      exactly from the first to the tenth, which the post script checks.

Model too slow for a hundred draws
----------------------------------
:Seen: one draw of the model (4096 samples and 1023 transition levels) took 2.8 s in
       Icarus, nearly five minutes for the hundred draws of a corner (``vvp`` of the
       model's first source, before commit ``6355fbb``, on a stand-in parameter file,
       not a corner's).
:Cause: the raised bits' steps were summed in a loop over a real array, in a task
        called at every decision: about 580 us a conversion, against 68 us for the
        logic alone.
:Fix: the sums are written out bit by bit inside the decision block, about 1 s a draw.

Comparator input after the end of its half cycle
------------------------------------------------
:Seen: the first flow of the SAR logic (``signoff sim signoff/hoysar.toml flow``, in a
       work tree on the RTL of commit ``a332d9d``) missed setup by 0.61 ns at the slow
       Liberty, with ``comp`` arriving 31.25 + 31 ns after the rising edge.
:Cause: the comparator's whole half cycle left the logic 0.25 ns for an input path of
        about 1.1 ns (input buffers, clock tree, a mux and the register's setup).
:Fix: ``comp`` passes exactly one inverting multiplexer into each of the 19 registers
      that take it (the n side of the DAC and the last code bit stored inverted), which
      alone reached -0.19 to -0.26 ns, and the project row ``comparator_decision_logic``
      holds the comparator to 30 ns, which leaves the logic 1.25 ns. The worst decision
      is 11.3 ns at ss_n40C_1v71. Setup slack is then +0.44 ns.

DAC outputs late on a 2 ns budget
---------------------------------
:Seen: ``dacn`` missed a 2 ns output budget by 0.14 ns in the flow (a work-tree run on
       the RTL of commit ``7257563``).
:Cause: ``dacn`` now comes from set registers through an inverter.
:Fix: the budget follows the DAC's settling instead: 4 ns of the 6.25 ns that the 25 ns
      settling leaves before the falling edge. It is met with 1.44 ns to spare.

Cold slow corner slower than the hot one
----------------------------------------
:Seen: the flow repaired at ss_100C_1v60 and left 0.13 to 0.18 ns less setup slack at
       ss_n40C_1v60 (work-tree runs on the RTL of commit ``7257563``).
:Cause: at 1.60 V the cold slow Liberty is the slower one for these paths.
:Fix: the flow repairs at ss_n40C_1v60, and its timing report times both slow files.

Keyword as a signal name
------------------------
:Seen: the logic failed to compile in Icarus with a signal named ``release``.
:Cause: ``release`` is a SystemVerilog keyword.
:Fix: renamed ``releasing``.

Parameter decks' read-outs
--------------------------
:Seen: the top plate's AC probe (``ac lin 2 100k 1meg``) gave one point, ``echo`` printed
       six digits, and ``{vdd}`` was not known inside ``.control``.
:Cause: ngspice's linear sweep with two points, ``echo``'s own format, and parameters
        being expanded only in the netlist.
:Fix: ``ac dec 1``, every figure printed with ``print``, and the supply read from the
      ``supply`` node.

Comparator noise over its budget once flicker is counted
--------------------------------------------------------
:Seen: the model bench's ``.noise`` estimate gives 0.256 and 0.293 mV rms at 0.9 V and
       1.35 V common mode at tt_27C_1v80 (0.345 mV at ff_85C_1v89), against the plan's
       0.20 mV, in ``.ci/run`` on a clean clone of commit ``eaa95c5`` (schematic
       comparator). The thermal floor alone, from the same deck's density in a
       work-tree run on commit ``d21a593``, is 0.170 and 0.195 mV.
:Cause: the 4/0.3 um input pair's flicker noise, 1 uV/sqrt(Hz) at 1 kHz.
:Fix: none yet. The model rows are met with it; the budget stands in ``signoff/pending``.

Table cells read as lists
-------------------------
:Seen: the datasheet's generated table showed empty bullet lists.
:Cause: a lone ``-`` in a reStructuredText table cell is an empty bullet list.
:Fix: a corner where a row is not judged says ``n/a``.

Oxide plot with its peak at power-up
------------------------------------
:Seen: ``make plots`` failed when the oxide peak fell during power-up.
:Cause: the plot showed the period around the peak, and there is none before 1 us.
:Fix: it shows the first period, and says where the peak was.

Larger comparator pair and integration capacitors
-------------------------------------------------
:Seen: three resizings of the comparator were tried against its offset drift
       (0.97 mV against the plan's 0.3 mV) and noise (0.293 mV against 0.20 mV),
       on the schematic comparator, outside CI, with ``signoff sim`` in a work tree
       on commit ``4ec3d93`` (comparator bench at tt_27C_1v80 and ss_n40C_1v71, the
       model's parameter command for the noise, 30 mismatch samples of
       ``benches/mismatch.toml`` at tt_27C_1v80, and the converter):

       - a 16/0.5 um pair with 8 by 8 um integration capacitors met every comparator
         row, gave 0.147 mV of noise and a worst drift of 0.385 mV in 30 mismatch
         samples, but the converter's code error rose to 1.107 LSB at tt and 2.537 LSB
         at ss_n40C_1v71, with codes no longer monotonic;
       - a 25/0.8 um pair with the same capacitors gave 0.130 mV and 0.348 mV, with
         common-mode kicks of up to 28.7 mV and alpha times VREF of 0.841 V at
         ff_85C_1v89, and was not run in the converter;
       - the 16/0.5 um pair with the 6 by 6 um capacitors gave a code error of
         0.536 LSB at tt (0.251 LSB as built); its noise and drift were not run.
       The original pair with 8 by 8 um capacitors alone gave 1.321 LSB.
:Cause: the larger integration capacitors break the converter while every
        comparator row still holds. The mechanism was not found (incomplete reset of
        the pair drains or decision memory are candidates). The drift does not follow
        the pair's area alone: 2.5 times the area gave 0.348 mV against 0.385 mV.
        Later runs found both causes (Comparator offset shift carried by the latch
        NMOS, and Converter codes at the default tolerance with a larger comparator):
        the shift comes from the latch NMOS, which these resizings left at
        1/0.15 um, and the converter's codes moved with ngspice's tolerance, not with
        the circuit.
:Fix: none kept. The comparator stays at 4/0.3 um with 6 by 6 um capacitors, and both
      budgets stand in ``signoff/pending``. A comparator change must go through the
      converter bench at tt and ss before it is kept.

Drain-to-source voltage over 1.95 V at the sampling edge
--------------------------------------------------------
:Seen: once the stress bench printed the drain-to-source peak of every switch and DAC
       device (``peak_vds_v``), ``signoff sim signoff/hoysar.toml stress --corner
       tt_27C_1v80`` on commit ``6588773`` (extracted switch) gave 2.038 V across
       ``xcascode`` at -40 C, 0.87 ns after phis fell, while it conducted.
       At ff_85C_1v89, -40 C the review had also seen 1.96 V across ``xlate_up``.
:Cause: when phisb rose, the gate reset pulled the cascode's source (``discharge``) from
        1.38 V to 0.7 V in about 60 ps, while the gate, which still carried C3's top
        plate through ``xconnect``, had hardly moved from 2.86 V. On ``xlate_up`` the
        falling ``late_n`` and the bottom plate, dragged down with the gate through C3,
        coupled into ``phisb_late`` through the gate-drain overlaps and pulled it about
        60 mV below ground while its 0.42 um pull-down was turning off.
:Fix: four attempts, each with the stress bench at the three corners at -40 C on the
      extraction (switch redrawn each time, outside CI):

      - the reset split into a 0.42 um device on phisb and a 2 um pair in series on phisb
        and ``phisb_late``: 1.911 V at tt, but 1.991 V at ss_n40C_1v71, where the
        cascode's threshold with body effect leaves it nearly off until its source is
        near 0.6 V;
      - a source follower from VDD with its gate on the boosted gate (``xclamp``), which
        holds ``discharge`` within a gate-source voltage of the gate: 0.84 um gave
        1.888 V at tt and 1.920 V at ss, and 1.940 V on ``xlate_up`` at ff;
      - the same clamp at 2 and 4 um, or at 1.26 um with a 2 um cascode: the clamp took
        so much of the reset's current that the gate fell after the bottom plate, and
        ``xbottom_track`` saw 2.00 to 2.11 V gate to source, an oxide failure;
      - kept: the 0.84 um clamp in its own isolated p-well with its bulk on
        ``discharge``, a 2 um cascode, and ``xlate_down`` at 1.5 um.

      On commit ``10bdac3`` (``signoff sim signoff/hoysar.toml stress`` and
      ``sampler``, every corner, extracted switch) ``peak_vds_v`` is at most 1.914 V
      (ff_85C_1v89, -40 C, set by ``xconnect`` at the start of tracking), 1.879 V at
      ss_n40C_1v71 and 1.841 V at tt_27C_1v80. The oxide peak is 1.914 V at ff (1.917 V
      before) but rises to 1.879 V at ss, set by the clamp's own gate to source. The
      slower gate fall costs sampler SFDR: 92.1 dB at ss_n40C_1v71 (107.9 dB before),
      101.4 dB at tt and 100.5 dB at ff, against the 66 dB row.

A second seed option ignored
----------------------------
:Seen: a mismatch deck that included the corner's header and then set its own
       ``.param MC_MM_SWITCH=1`` and ``.option seed=5`` drew exactly the same MIM
       capacitors with ``seed=6``; ngspice warned "Multiple 'option seed=val|random'
       found!". The parameter line did switch mismatch on.
:Cause: ngspice keeps the first seed option, which is the header's.
:Fix: ``model/parameters.py`` writes a copy of the corner's header with its
      ``MC_MM_SWITCH`` and seed lines replaced, and fails if either line is missing
      or doubled.

Thirty comparators in one mismatch deck
---------------------------------------
:Seen: a first form of ``comparator_mismatch.sp`` placed every comparator in one deck
       under one seed. With the model bench's tt_27C_1v80 parameters (work tree of
       commit ``6588773`` with the draft deck, on a loaded machine) one comparator took
       3.4 s, two 7.2 s and four 16.8 s, eight took 78 s on a slightly longer search
       schedule, and thirty were stopped unfinished after 8.5 minutes of CPU.
:Cause: the comparators share one time step, so every regeneration near threshold,
        which comes at a different instant in each comparator, slows them all.
:Fix: one run for each comparator, each with its own seed. The 30 runs take 89 s
      at tt_27C_1v80.

Table indices read across underscores
-------------------------------------
:Seen: the model stopped on a complete offset table: "has no offset of comparator 0
       at common mode 0".
:Cause: Icarus's ``$sscanf`` reads ``%d`` on across underscores, as in a Verilog
        number, so ``comparator_%d_offset_%d_v`` never matched.
:Fix: the model takes the names apart by hand, and a test feeds it a table with a
      missing, a garbled and a misspelled entry.

Comparator offset shift carried by the latch NMOS
-------------------------------------------------
:Seen: 10 fixed-seed mismatch samples of ``benches/mismatch.toml`` at tt_27C_1v80
       (seeds 1 to 10) of the comparator on commit ``6588773`` gave an offset shift
       between 0.9 V and 1.35 V with a sigma of 0.56 mV (worst 0.86 mV). The same
       decks were rerun outside the project with the mismatch of every device but
       one group removed (the kit scales its threshold mismatch by one over the
       square root of the instance's ``mult``, which was set to 1e12 on the others):

       .. list-table::
          :header-rows: 1

          * - mismatch kept on
            - shift sigma (mV)
            - worst (mV)
          * - every device
            - 0.560
            - 0.856
          * - latch NMOS (1/0.15 um)
            - 0.538
            - 0.858
          * - input pair (4/0.3 um)
            - 0.043
            - 0.112
          * - integration capacitors
            - 0.014
            - 0.026
          * - latch precharge, pair-drain precharge
            - 0.003, 0.002
            - 0.009, 0.003
          * - latch PMOS
            - 0.001
            - 0.002

:Cause: the kit's MOSFET mismatch is a threshold shift only. The pair's own shift is
        an input offset at every common mode, but the latch NMOS's shift (about
        20 mV sigma at 1/0.15 um) reaches the input divided by the pair's gain into
        the pair drains, and that gain falls as the pair leaves weak inversion at
        the higher common mode.
:Fix: latch NMOS of 2/0.5 um (about 4 mV sigma) and a 12/0.5 um pair that stays
      near weak inversion (see Comparator resized for offset shift and noise).

Comparator resized for offset shift and noise
---------------------------------------------
:Seen: each candidate was run with ``signoff sim`` outside the project, on copies of
       commit ``6588773`` with only the comparator changed: the comparator bench, the
       model bench for the ``.noise`` estimate (worst of the two common modes), 10 or
       30 fixed-seed mismatch samples of ``benches/mismatch.toml`` at tt_27C_1v80,
       and the converter. All have the 2/0.5 um latch NMOS except the double tail.

       .. list-table::
          :header-rows: 1

          * - candidate
            - result
          * - 12/0.5 um pair, 0.42/1 um tail, 6 by 6 um capacitors
            - shift sigma 0.062 mV (10 samples), noise 0.194 mV at tt_27C_1v80,
              decision 16.9 ns at ss_n40C_1v71; model DNL 0.303 LSB at tt
          * - 8/0.5 um pair, 7 by 7 um
            - noise 0.202 mV at tt_27C_1v80
          * - 12/0.5 um pair, 7 by 7 um
            - noise 0.177 mV at tt_27C_1v80
          * - 12/0.5 um pair, 8 by 8 um (and 12/0.35 um)
            - noise 0.1997 (0.1994) mV at ff_85C_1v89, decision 25.9 ns at
              ss_n40C_1v71; converter 0.822 LSB at tt
          * - 12/0.5 um pair, 0.42/0.5 um tail, 10 by 10 um, tail always on
            - shift sigma 0.067 mV, worst 0.118 mV (30 samples), kick at most
              0.0042 LSB; noise 0.188 mV at ff_85C_1v89; decision 23.4 ns at
              ss_n40C_1v71; converter 0.607 LSB at tt and ss, 30.5 uW at tt;
              model DNL 0.335 LSB at ff_85C_1v89
          * - the same with the tail stopped once decided
            - 19.1 uW in the comparator bench against 26.9 uW, but a differential
              kick near threshold of 0.097 LSB at 0.9 V (tt_27C_1v80)
          * - the kept comparator with its tail always on (no stop, no equaliser)
            - shift sigma 0.068 mV, worst 0.118 mV (30 samples), kick at most
              0.0050 LSB; noise 0.183 mV at ff_85C_1v89; decision 24.0 ns at
              ss_n40C_1v71; common-mode kick up to 14 mV at ff_85C_1v89;
              converter 0.893 LSB at tt and 1.107 LSB at ss at the default
              tolerance, 30.9 uW at tt; model DNL 0.170 LSB at ff_85C_1v89 (a
              copy of commit ``585bb14``)
          * - double tail: 12/0.5 um pair, 6 by 6 um, 2/0.5 um latch inputs
            - shift sigma 0.156 mV, worst 0.311 mV (10 samples), 50.7 uW in the
              comparator bench (the latch stage conducts from its tail to ground
              while the pre-amplifier drains fall), noise 0.179 mV at tt_27C_1v80

       The model DNL is with the pair's sources floating during reset (see the tail
       precharge below).
:Cause: the thermal noise of an integrating stage falls only with the integration
        capacitance, the pair's gm/Id and the drain swing at which the latch takes
        over, so the capacitors set noise and power together. Below 10 by 10 um the
        noise at ff_85C_1v89 reached the 0.20 mV budget. The double tail has more
        gain per capacitance, but its latch stage's shift and current were larger.
:Fix: the kept comparator has the 12/0.5 um pair, a 0.63/0.5 um tail (see Comparator
      too slow at ss_85C_1v71), 10 by 10 um capacitors, the 2/0.5 um latch NMOS, a tail that stops once either side has
      decided, a switch that shorts the pair drains at that moment (without it the
      held kick has a differential part), and a precharge of the pair's sources to
      the supply during reset.

Converter codes at the default tolerance with a larger comparator
-----------------------------------------------------------------
:Seen: the converter bench at ngspice's default tolerance gave 0.822 LSB at
       tt_27C_1v80 for the 8 by 8 um candidate, and 1.608 LSB at ss_n40C_1v71 with
       codes that were not monotonic (572 then 571 for a level 0.5 LSB higher) for
       the candidate with the tail stop. The same decks with ``.option
       reltol=1e-4`` added, in copies outside the project, gave 0.536 LSB at tt and
       0.607 LSB at ss with monotonic codes; the comparator as first built gives
       0.251 LSB at tt with reltol 1e-4. The kept comparator (commit ``c768f99``)
       gives 0.821 LSB at tt_27C_1v80 and 1.036 LSB at ss_n40C_1v71 at the default
       tolerance, with 572 then 571 at ss, and 0.536 and 0.607 LSB with monotonic
       codes with reltol 1e-4. Each level's code is the mean of two
       conversions 0.5 LSB apart, so about 0.3 LSB of these figures is the
       bench's own quantization after the endpoint fit. The agreement bench at
       ss_n40C_1v71, whose transistor codes come from the same default tolerance,
       reads 1 LSB (its limit); its model codes lie within 1 code of the reltol 1e-4
       run's codes at every level.
:Cause: the default tolerance resolves a floating top plate only to some tenths of
        an LSB, and a comparator that stops its tail leaves more floating nodes
        coupled to the top plates through the pair's gates.
:Fix: none in the circuit. The converter bench needs a tolerance at which tightening
      it changes no code; until then its code error at the default tolerance is not
      a measure of this comparator.

Model bit weights with the comparator's sources floating
--------------------------------------------------------
:Seen: with the 12/0.5 um pair and its sources left floating during reset, the model
       bench read the MSB 0.13 % heavier than twice bit 7 (``weight_p8_v`` over
       ``weight_p7_v`` of 2.0013, against 2.0002 as first built), and the model DNL
       rose from 0.142 to 0.295 LSB at tt_27C_1v80 and to 0.325 LSB at
       ff_85C_1v89 (``signoff sim signoff/hoysar.toml model`` on copies of commit
       ``6588773`` with the comparator changed). A 4 um2 pair gave 2.0009.
:Cause: in reset the tail is off and the pair's common source rises with the higher
        plate, so each gate's charge depends on both plate voltages. The model adds
        bit weights in volts, read one at a time at different plate voltages, and
        takes that voltage dependence for a weight error. In the circuit the
        decisions are made with the plates equal, where the two gates hold equal
        charge.
:Fix: a PMOS holds the pair's sources at the supply while ``clk`` is low, so both
      input devices are off during reset. The ratio is 1.9999 and the model DNL
      0.154, 0.143 and 0.169 LSB at tt_27C_1v80, ss_n40C_1v71 and ff_85C_1v89
      (commit ``7ce7f94``). It costs about 3 uW: 26.8 against 23.5 uW in the
      converter at tt_27C_1v80 with reltol 1e-4.

Model SFDR with a quieter comparator
------------------------------------
:Seen: the model's worst SFDR of 100 draws fell from 73.17 dB to 70.91 dB at
       tt_27C_1v80 with the resized comparator (commit ``7ce7f94``), below the
       72 dB stretch row, while DNL, INL and SNDR held or improved.
:Cause: the comparator noise dithers the spurs of the capacitor mismatch. The same
        model build on the same parameters with only ``comparator_noise_v`` set back
        to 0.293 mV gives 73.66 dB (``vvp`` of the model bench's build and
        ``benches/model.py``'s figures, outside CI).
:Fix: none. The stretch row gates nothing, and the specification's rows are met.

Comparator too slow at ss_85C_1v71
----------------------------------
:Seen: the comparator bench of ``benches/crossings.toml`` at ss_85C_1v71 took
       30.19 ns to decide a 0.2 mV input and counted 6 decisions late, on commit
       ``5b06441`` (0.42/0.5 um tail), while ss_n40C_1v71 took 26.8 ns.
:Cause: the pair runs nearer weak inversion at 85 C, so its current and the latch's
        drive fall together, and the 0.42 um tail left no margin there.
:Fix: a 0.63/0.5 um tail (commit ``c768f99``): 22.3 ns at ss_85C_1v71 and 20.5 ns at
      ss_n40C_1v71. It costs noise and shift: 0.190 against 0.180 mV at
      ff_85C_1v89, and a shift sigma of 0.084 against 0.061 mV (worst 0.223 against
      0.160 mV) in 30 samples at tt_27C_1v80. A faster latch alone (2/0.35 um NMOS,
      2/0.15 um PMOS) gave 29.1 ns.

Control-language traps in the transition bench
----------------------------------------------
:Seen: in the first search at tt_27C_1v80 (``signoff sim`` of the transition deck in
       a work tree before commit ``d5ff714``), the gain conversion meant for 0 V was
       converted at -0.4 V. In trial decks, every ``resume`` stopped again after one
       time step, and search flags set to zero read 1 and 2.
:Cause: ``compose ... values 0.4 0 -0.4`` reads ``0 -0.4`` as one expression, a
        ``stop when time > t`` condition stays met after it has fired, and
        ``vector(n)`` counts from 0 to n - 1.
:Fix: the levels are ``gain_level*(1 - vector(3))``, every stop is cleared with
      ``delete all`` before the next is set, and flags start as ``0*vector(3)``. A run
      of the converter deck stopped and resumed at every conversion gave the same codes
      and the same power to five digits as the plain run (20.598 uW, tt_27C_1v80, work
      tree on ``6588773``), so a resumed transient keeps its accuracy.

Hysteresis of one bracket at reltol 1e-4
----------------------------------------
:Seen: the transition bench at tt_27C_1v80 (``signoff sim signoff/hoysar.toml
       transition --corner tt_27C_1v80``, work tree on ``c1c9816``, schematic DAC and
       comparator, extracted switch) read T512 at +0.0156 LSB from below and -0.0156 LSB
       from above at reltol 1e-4, so ``msb_hysteresis_lsb = 0.0313``. The same search
       run once outside CI at reltol 1e-5 (``benches/transition.py --reltol 1e-5
       --no-model`` under ``signoff sim``, same commit) read -0.0156 LSB from both sides
       (hysteresis 0), and T511 and T513 at -1.0156 and +1.0156 LSB at both tolerances.
:Cause: at 1e-4 the top plates are resolved to about 0.1 mV, 0.06 LSB, so a level
        within a few hundredths of an LSB of the threshold can read either way. One
        bracket (1/32 LSB) is the bench's resolution at that tolerance.
:Fix: none in the bench. A hysteresis or a width change of 0.03 LSB at reltol 1e-4 is
      within the bench's resolution; the tenfold tighter run moved no level by more than
      one bracket, and the DNL (0.0313 LSB) was the same at both tolerances. In mismatch
      sample 2, the worst of five, reltol 1e-5 gave the same three levels as 1e-4
      (2.5781, 2.8594 and 4.4531 LSB, DNL -0.7187 LSB, no hysteresis; same command with
      ``--samples 2``, the search of commit ``5c19f9c``).

Same sample, different devices
------------------------------
:Seen: in mismatch sample 1 at tt_27C_1v80 (``signoff sim signoff/hoysar.toml transition
       --corner tt_27C_1v80 --samples 5``, work tree on ``5f8b6df``, schematic DAC and
       comparator, extracted switch), the transistors put T512 at -2.11 LSB and the model,
       from the parameter decks of the same sample, at +1.68 LSB; the comparator deck read
       +2.79 mV of offset at 0.9 V. A two-transistor deck with the sample's header gave
       the same nfet a threshold of 0.732 V alone and 0.787 V with another nfet placed
       before it.
:Cause: ngspice draws each device's mismatch from one seeded sequence, in the order in
        which the netlist is expanded. A sample fixes the seed, not the draws, so a block
        deck (``model/decks/comparator.sp``, ``weights.sp``) and the converter deck at the
        same sample hold different devices.
:Fix: none yet. In a mismatch sample the model's figure (now printed by the model bench)
      is for another draw of the same seed, and only at a corner, where nothing is drawn,
      are the two figures of one circuit. A model figure of the same devices needs its
      parameters measured in the transition deck's own run, on its own instance of
      ``hoysar``.

MSB transition over 0.5 LSB of DNL in mismatch samples
------------------------------------------------------
:Seen: ``signoff sim signoff/hoysar.toml transition --corner tt_27C_1v80 --samples 5``
       (commits ``5f8b6df`` and ``5c19f9c``, schematic DAC and comparator, extracted
       switch, reltol 1e-4): ``msb_dnl_lsb`` is 0.531 in sample 1 (code 512 is 0.469 LSB
       wide) and 0.719 in sample 2 (code 511 is 0.281 LSB wide), against 0.5, and 0.375,
       0.375 and 0.188 in samples 3 to 5. Both approaches give the same levels in every
       sample. Without mismatch it is 0.031 LSB at tt_27C_1v80 and ss_n40C_1v71.
:Cause: T512 is decided by the MSB decision at 0.9 V common mode and T511 and T513 by
        the last decision near 1.33 V, so a comparator offset that moves between the two
        shifts T512 against its neighbours. In the comparator's own 30-sample record
        that shift reaches 0.97 mV (0.58 LSB, ``offset_drift_budget`` in
        ``signoff/pending``). The shift of these draws' own comparator was not measured.
:Fix: none yet. The comparator must hold its offset across the common-mode range; the
      row stands in ``signoff/pending``.

Transition levels at the default tolerance
------------------------------------------
:Seen: the transition search at reltol 1e-3 (``benches/transition.py --reltol 1e-3
       --no-model`` under ``signoff sim``, tt_27C_1v80, mismatch samples 1 and 2, outside
       CI, commit ``5c19f9c``) gave ``msb_dnl_lsb`` of 0.9375 in both samples, against
       0.5313 and 0.7187 at reltol 1e-4, hysteresis between the approaches of 0.125 and
       0.156 LSB against none, and levels up to 0.31 LSB from those at 1e-4 (T511 in
       sample 1).
:Cause: at the default tolerance the floating top plates are resolved to about 1 mV,
        more than half an LSB, and the error depends on the conversion before.
:Fix: the converter, agreement and transition decks run at reltol 1e-4. There the
      tenfold tighter run moved no transition level by more than 1/32 LSB (tt_27C_1v80
      without mismatch, and mismatch sample 2) and changed no converter code
      (tt_27C_1v80 and ss_n40C_1v71).

Tolerance check stopped by its time-out
---------------------------------------
:Seen: ``make mismatch JOBS=8`` on commit ``bdcd69c`` also ran the converter at
       tt_27C_1v80 with ``tolcheck = 1``, since the ``converter_convergence`` row
       names that corner. signoff stopped it after 20 minutes ("ngspice had not
       finished"), so the row was not measured and the target exited with status 2.
:Cause: the run repeats the whole transient at reltol 1e-5 after the one at 1e-4,
        about 16 minutes on a lightly loaded machine with the first comparator and
        longer with eight runs beside it, and the converter bench's time-out was
        still the 20 minutes of a single run at the default tolerance.
:Fix: the converter bench's time-out was raised to 45 minutes and the model bench's
      to 20. The check now runs as eight runs of the ``tolerance`` bench of about
      4 minutes each, with a time-out of 30 minutes, and ``make mismatch`` no longer
      runs it.

Converter progress read from the first stop
-------------------------------------------
:Seen: the first converter deck that stopped in every conversion to print its code
       (a work tree on ``e0d07ee``, tt_27C_1v80) printed code 92 for all sixteen
       conversions and ran in one step a conversion, and its repeat at reltol 1e-5
       compared the right codes with these.
:Cause: the trap recorded for the transition bench: a ``stop when time > t`` stays met
        once it has fired, so every ``resume`` stopped again after one time step.
:Fix: each stop is cleared with ``delete all`` before the next is set, and the last
      one before the run goes on to its end. The kept deck gave the same sixteen codes
      as the deck without stops.

A code moved by the truncation tolerance at the fast corner
-----------------------------------------------------------
:Seen: the converter deck of ``e0d07ee`` with ``xtrtol`` 5 read 571 for the +100 mV
       conversion at ff_85C_1v89 where ``xtrtol`` 1 read 572 (copies of the run folder,
       eight runs at once, schematic DAC, comparator and clock phases, extracted
       switch). Every other code at tt_27C_1v80, ss_n40C_1v71 and ff_85C_1v89 was the
       same, and the held top-plate difference moved by at most 2.1 uV.
:Cause: one of that conversion's comparisons sits within microvolts of its threshold,
        so any change in the step history decides it. The same conversion run in a
        part of the record (conversions 9 to 12 after conversion 8) read 572 at
        ``xtrtol`` 1, 2, 3 and 5 and at reltol 1e-5.
:Fix: none needed in the deck. ``xtrtol`` 5 is kept because it moves no code at
      tt_27C_1v80, where ``converter_convergence`` compares every code with a repeat
      at reltol 1e-5 and ``xtrtol`` 1. The converter rows at ff_85C_1v89 read this
      level's code as the deck gives it (Crossing and mismatch runs, Truncation
      tolerance).

Late decisions in the offset search at 0.8 V
--------------------------------------------
:Seen: with the offset table extended to 0.8 V, every one of the first 22
       mismatched comparators at ss_n40C_1v71 left 8 to 11 of the 14 evaluations
       of its 0.8 V search undecided 1 ns before the clock fell, and comparator 21's
       0.8 V offset ended 0.50 mV from its 0.9 V offset, beyond the next search's
       reach. At tt_27C_1v80 no evaluation was late and the two offsets were at
       most 0.027 mV apart. Without the late-decision check the 0.8 V offsets
       would have entered the table unseen.
:Cause: the comparator of ``d611fe5`` does not decide within its half cycle
        near threshold at 0.8 V common mode at the slow corner, and its output
        latch keeps the last decision, so the search steps one way to the end of
        its range.
:Fix: the mismatch deck counts the late evaluations of each search and the
      parameter run fails on any. The model bench at ss_n40C_1v71 therefore
      needs the comparator that decides in time at 0.8 V.

MSB decided too late below 0.85 V common mode
---------------------------------------------
:Seen: with the input centred at 0.80 V, the comparator of ``d611fe5`` left the MSB
       undecided within its half cycle at ss_n40C_1v71 for 0.2 mV at -40 C, and the
       logic took the previous conversion's last decision as the MSB. The comparator
       bench on the new common modes read 4 wrong or late decisions and no time at
       0.80 V and 0.75 V. The MSB search with both histories at 0.80 V read codes that
       followed the previous code's bit 0 for levels from -0.27 to +0.16 LSB
       (``msb_history_lsb`` 1), while its DNL, 0.268 LSB, met the row.
:Cause: the pair's sources sit a threshold below the input common mode, so the
        clocked tail runs in triode with a few hundred millivolts across it and its
        current falls steeply with the common mode. The datasheet stated 0.9 V only,
        and every bench drove exactly 0.9 V.
:Fix: a low-threshold pair. Four candidates were run against the offset-shift
      budget of 0.15 mV sigma (30 mismatch samples at tt_27C_1v80, model bench's
      mismatch decks), with ss_n40C_1v71 decision times at 0.80 V for 0.2 mV at
      -40 C and 85 C:

      .. list-table::
         :header-rows: 1

         * - Pair and tail
           - 0.80 V decision
           - Offset shift sigma
         * - 12/0.5 um standard, 0.63/0.5 um tail (before)
           - none within the half cycle at -40 C
           - 0.068 mV
         * - 12/0.5 um standard, 1.26/0.5 um tail, 3 um stop
           - 19.2 and 17.2 ns, none at 0.75 V and -40 C
           - 0.133 mV
         * - 12/0.5 um low threshold, 0.84/0.5 um tail
           - 16.1 and 17.7 ns
           - 0.156 mV, over the budget
         * - 12/0.5 um low threshold, 0.63/0.5 um tail
           - 19.5 and 21.5 ns
           - 0.129 mV
         * - 24/0.5 um low threshold, 0.63/0.5 um tail (chosen)
           - 17.9 and 20.0 ns
           - 0.104 mV

      The shift follows the current density of the pair, not the mismatch of any
      one device: doubling the area of the latch NMOS, of the latch PMOS, of the
      reset devices or of the pair at the same W/L, or an ideal integration
      capacitor, moved it by at most 0.03 mV. A pair twice as wide runs nearer
      weak inversion at every common mode. The decision times in this table come
      from a shorter exploration deck with the bench's plates, and the comparator
      bench's own figures are in the datasheet.

CI over its budget
------------------
:Seen: ``.ci/run`` on a clean clone of ``b210157`` took 41 min 43 s on 8 cores, against
       the plan's ceiling of 30 minutes and its aim of about 20. Three attempts at
       cutting it, each a whole ``.ci/run`` on a clean clone with an empty HOME on the
       otherwise idle machine:

       1. ``a092c0d``, 33 min 2 s (spec group 26.3 min, faults 6.2 min): the
          converter-level decks at ``xtrtol`` 5 with KLU, the transition search with
          about 21 conversions, the tolerance check in four parts of four
          conversions, and the switch's configuration beside the converter's from
          the start. The switch's runs slowed the first eight sampler runs from
          2.5 to 4 minutes, and the ten project runs of about 6 minutes that follow
          the locked runs took two rounds on eight cores: the last two started at
          21 minutes and ended at 26.3.
       2. ``35ac386``, 30 min 0 s (spec group 23.3 min, faults 6.2 min): the
          switch's configuration started once the converter's spec group had
          written its table, and the tolerance check in eight parts of two
          conversions (3.4 min each). Listed before the transition runs, the parts
          took the cores first, and the transition runs started at 17.1 minutes
          and ended at 23.2.
       3. ``e83bbff``, 29 min 45 s (spec group 22.9 min, faults 6.4 min): the
          transition runs listed before the tolerance check, so they started at
          13.6 to 14.2 minutes and the parts filled the cores around them. Both
          configurations ended SIGNOFF PASS.
:Cause: the locked runs alone take about 107 CPU-minutes and end at 15.9 minutes,
        and signoff starts every project run after them. The benches add up to 174
        CPU-minutes against the plan's 160, and the fault tail is the model bench
        rerun at three corners, 6.3 minutes a run (parameter decks 3.9 minutes,
        100 draws in Icarus 2.4 minutes), against the plan's 5.
:Fix: the third attempt is kept. It met the 30-minute ceiling by 15 s, but a repeat
      on a clean clone of ``f127860``, whose changes are documents only, took
      31 min 7 s (spec group 24.2 min, faults 6.4 min), with every run about 5%
      slower and the same figures, and a third on ``876797c``, documents only
      again, took 29 min 0 s. The CI time therefore sits at the ceiling with no
      margin, and the plan's 160 CPU-minutes and 5-minute fault tail stay unmet
      (``ci_time`` in ``signoff/pending``). A faster model bench would shorten both
      the locked runs and the fault tail.

Clamp over 1.95 V at the top of the supply
------------------------------------------
:Seen: once the stress rows ran at both ends of the supply range, ``signoff sim
       signoff/hoysar.toml stress --corner ss_n40C_1v71 --samples 0 --at vdd=1.89``
       on commit ``72f59fb`` (extracted switch) gave 1.958 V from ``xclamp``'s gate
       to its source, and across ``xcascode`` from drain to source, 0.35 ns after
       phisb rose, at -40 C. Halving the step moved it by 0.011 mV. It was 1.915 V
       at 85 C and 1.942 V at 1.71 V. No earlier run had put slow devices above
       1.71 V.
:Cause: phisb turns the gate reset on at once, but the bottom plate's reset waits two
        inverters for ``phisb_late``, about 0.4 ns at ss and -40 C. Meanwhile the gate
        still carries C3's top plate and falls only by what the cascode draws. The
        reset pulled ``discharge`` to 0.86 V while the gate stood at 2.8 V. The
        cascode's gate is on VDD and its source sits above its bulk, so at 2 um it
        drew too little, and the clamp's gate-source voltage took up the rest.
        kVDD grows with the supply and with the MIM's high corner, and slow devices
        draw least, cold.
:Fix: candidates, each run on the stress bench at ss_n40C_1v71, 1.89 V and -40 C with
      the device changed in the extraction of commit ``72f59fb`` (not redrawn):

      - the clamp as a low-threshold device: 1.972 V, the clamp itself;
      - the clamp at 1.26 um: 2.156 V on ``xbottom_track``, because the gate fell
        after the bottom plate;
      - a 2 um bottom-plate reset on phisb beside the late one, so that the bottom
        plate falls with the gate reset: 1.951 V on ``xbottom_track``, and 1.998 V
        drain to source on ``xpass_hold``;
      - the cascode at 2.5, 3, 4 and 5 um: 1.934, 1.917, 1.917 and 1.917 V at
        1.89 V, where the last three are set at the start of tracking by
        ``xpass_kick``. At 1.71 V, 3, 3.5, 4 and 5 um gave 1.924, 1.916, 1.908 and
        1.890 V from the clamp.

      Kept: the cascode at 4 um, redrawn. ``signoff sim signoff/hoysar.toml stress``
      at each corner on commit ``bd98146`` (extracted switch) gives 1.917 V at
      ss_n40C_1v71 (1.89 V, -40 C, ``xpass_kick`` at the start of tracking) and
      1.901 V there at 1.71 V (the clamp), 1.914 V at tt_27C_1v80 and 1.913 V at
      ff_85C_1v89, with the step halved moving the 1.89 V figure at ss by 0.001 mV.
      The sampler on the same commit gives 90.92 dB SFDR at ss_n40C_1v71 (91.94 dB
      before) and 220.3 uV rms of feedthrough drift (220.5 uV before).
