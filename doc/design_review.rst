Design review findings
======================

The findings D1 to D17 come from concrete cases worked through the plan before any design work,
E1 to E5 from a later reading of the plan and the specification, F1 to F5 from a reading of the
changed plan after the first cells, G1 to G5 from a reading of the plan after the five cells, and
H1 to H4 from a reading of the plan after the constraints. Each row gives the failing
case, its severity, the fix that the design carries (or why there is none yet) and the test or run
that covers it. "Not built yet" names the step of the order of work in which the part is built, and
such rows also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - OpenSTA and ``signoff`` add the internal power of every ``pg_pin``. Full event energies in both
       the VDD and the VSS group would double every cell's internal power.
     - high
     - Each group carries VDD times its supply's charge over two, after leakage and the load's
       charge, so the groups add up to the event's energy.
     - ``EnergyInverter.ClosedCycleAddsUp`` (four figures of a rise and fall cycle against VDD Q_VDD
       less C_L VDD^2), ``EnergyInverter.Output*EnergyMatchesHandCalculation``
   * - D2
     - A cache key over the rendered deck alone gives every point of a sweep the same key.
     - high
     - The key holds every alter, alterparam and tran command of the point, beside the deck and
       the bytes of every file the deck names.
     - ``CacheKey.LoadAndModelBytesEnterTheKey``, ``CacheKey.ColdAndWarmSweepsAgree`` (a 2x2 sweep,
       cold then warm, gives the same tables from one entry per run)
   * - D3
     - Candidate and floor jobs writing Liberty race for the same file under ``make -j``.
     - high
     - Simulation jobs write tables only, to ``build/tables/CONFIG/CELL/GROUP.json``. ``crossrun
       write`` is the only writer of Liberty, runs after the reference and floor jobs of its cell
       and corner, and refuses tables that another configuration made.
     - ``make test``, stage ``floors-and-deltas``: the sample's Liberty is written again after the
       floor and candidate jobs and must be byte for byte the same.
   * - D4
     - A source-terminal probe of a BSIM-CMG device already carries the gate-coupled current.
     - high
     - Short-circuit separation is to use the device's own channel current, with the probe as the
       second opinion. See also case E5.
     - Superseded by E5 and F1: E_sc is the probe plus I_GS, and ``ids`` alone is the second
       opinion. ``ShortCircuitInverter.ProbeAndChannelAgree``.
   * - D5
     - ICGx2 drives GCLK with two fingers on each side behind parasitic resistors, so a finder that
       looks for the devices on the output net finds one finger or none.
     - high
     - The output-stage finder must follow drains through the parasitic network and sum fingers.
     - ``OutputStage.ClockGateHasFourFingers`` (two nmos and two pmos fingers of 3 fins on GCLK),
       ``OutputStage.FlipFlopOutputIsOnePair``, ``OutputStage.FingersInEitherOrderWithUnequalFins``,
       ``OutputStage.UndrivenOutputFailsNamingIt``, ``SourceProbes.*``; every finger that turns off
       is summed into the share of ``reports/asap7_sc_share.txt``.
   * - D6
     - Device fits and C_GS reused across candidates that change only the temperature or the card.
     - medium
     - Device jobs keyed by model bytes, VDD and temperature.
     - ``DeviceFit.HotCandidateGetsItsOwnThresholds`` (at 100 C the nmos and pmos thresholds of the
       tt card fall by 37 and 55 mV), ``reports/asap7_devices.txt`` with one fit per configuration.
       The windows that use them are not built yet (step 4).
   * - D7
     - A TT against SS corner test cannot catch a candidate that silently runs the reference card,
       because VDD alone moves every entry by about 19 %.
     - high
     - The guard uses the candidate that changes only the model file.
     - ``CandidateModels.ModelFileReachesTheSessionAndMovesEveryKind`` (the key names 7nm_SS.pm by
       its digest, and delay, energy and leakage move past the measured floor),
       ``CandidateModels.SimulatorReadsTheCandidateModelFile`` (BSIM-CMG reports C_GS of 112.3 aF
       from 7nm_SS.pm against 137.6 aF from 7nm_TT.pm), ``[[fault]] reference_models``
   * - D8
     - A check at 70 % of a negative constraint moves toward the safe side.
     - medium
     - Checks move toward failure by a magnitude, never by a fraction of the value. See also case E3.
     - ``ConstraintGate.ANegativeHoldMovesTheRightWay`` (a hold of -10 ps is run at -8 ps and -12 ps,
       one of -60 ps at -57 ps and -63 ps).
   * - D9
     - Rewriting two cells with floors and constraints in CI takes many CPU hours.
     - high
     - The CI sample is DFFHQNx1 at tt only, with budgets counted in runs.
     - ``make test``, stage ``fixed-sample``; its run count is printed by ``crossrun summary``.
   * - D10
     - Playing back two points per power table costs thousands of runs.
     - medium
     - Points are drawn per stimulus condition.
     - ``PlaybackDraw.*``, ``PlaybackWorst.*``, stage ``own-checks`` (one point a condition) and
       ``reports/playback_CORNER_CELL.txt`` (two points a condition).
   * - D11
     - ``make lib`` with constraints and floors takes days on two cores.
     - high
     - Batches of one cell and corner, committed as they finish, and a cache outside the work tree.
       ``crossrun plan`` prints a batch's runs and CPU time from the kept batches of its group.
     - The cache: ``Cache.*``. The plan: ``Plan.*`` (runs per entry and CPU per run of a made-up
       history, a batch just past 240 minutes on two cores, no history of the group).
   * - D12
     - In a copy of the project, ``cmake --build build`` used the original tree's cache and ran the
       unpatched code.
     - high
     - Each fault configures a fresh CMake tree inside the copy and builds only its test.
     - ``[[fault]] skip_load_energy`` and ``[[fault]] reference_models`` in
       ``signoff/asap7.toml``.
   * - D13
     - Constraint vectors fill the disk, and a cache under ``build/`` is copied into fault copies.
     - medium
     - The cache lives in ``CROSSRUN_CACHE`` (``$HOME/.cache/crossrun`` by default), is capped by
       entry count and evicts the least recently used entry. Writes are renamed into place.
       Constraint runs that keep only their criterion's vectors come with the constraints (step 6).
     - ``Cache.CapEvictsTheLeastRecentlyUsed``, ``Cache.KilledWriterLeavesNoTornEntry``,
       ``Cache.FolderFromTheEnvironment``
   * - D14
     - One failed point dropped nothing onto any list, and a killed job left a partial file.
     - high
     - A failed point leaves its arc out and lists it with its point and message. ``make
       pending-check`` fails until ``signoff/pending`` names it. Outputs are renamed into place and
       the Makefile sets ``.DELETE_ON_ERROR``.
     - ``ForcedFailure.StuckOutputLeavesArcsOut``, ``PendingCheck.*``
   * - D15
     - A model card with ``u0`` renamed ``uo`` ran on default values with a warning only.
     - high
     - The log classifier fails the point on an unrecognized parameter other than the four the kit's
       cards carry, and on a missing include.
     - ``tests/cases/garbled_7nm_TT_u0.pm`` in ``test_spice_asap7``, ``Classifier.*``
   * - D16
     - Leakage read soon after a uic start was two to three times too high.
     - medium
     - Leakage is the mean static current over the second half of a 20 us hold, restarted from the
       conditioned state with the inputs held (read on the VSS side since G2). The floors rerun it at 40 us (``CONFIG.hold``), and a
       state that moves past the bound there or under the other reruns stands in
       ``signoff/pending``.
     - ``LeakageHold.InverterMatchesItsOperatingPoint`` (the hold against ngspice's ``op`` within
       1 %), ``CompareDeltas.LeakageBoundJustPastAndInside``, the ``.hold`` floors in
       ``reports/asap7_floors.txt``. The plan's comparisons of 10 and 60 ns and of 60 and 120 ns
       holds fail and are listed misses.
   * - D17
     - The step set from the slew alone missed fast outputs, and conditioning at the fine step was
       slow.
     - medium
     - Each state is conditioned once per job at its own 5 ps step, and every measured run restarts
       from its final net voltages as ``.ic`` with the step of its own event: the input slew, the
       output transition and never more than that of an 80 ps edge. Floors are run at every written
       corner, and each candidate is classed against the floors of its own corner as well as the
       reference's.
     - ``FlipFlopBench.RestartMatchesTheWholeRun``, ``FlipFlopBench.DoublingTheWindowMovesNoEnergy``,
       ``reports/asap7_floors.txt`` (the floors of both cells at tt, ss and ff), the sample's floors
       in stage ``floors-and-deltas``.
   * - E1
     - The clock-gate search accepts a setup that lets a runt pulse out on GCLK, because a disabled
       gate has no delay to degrade.
     - high
     - Where the right result is no output edge, the output must also stay near its rail for the
       whole run, in the search and in the direct runs.
     - ``StillCriterion.ARuntOfNinePercentPassesAndElevenFails`` (synthetic GCLK runts of 9 and 11 %
       of VDD from either rail), ``ConstraintStimuli.ClockGateEnableArcsAndPulses`` (which ICGx2
       constraints want no GCLK edge), the fault ``runt_band``; the gate at unseen points runs the
       same criterion. DFFASRHQNx1's removals and the non-sequential checks whose right result is no
       edge use the same criterion (``RemovalCriterion.ARuntJustPastTheBandFailsAndOneJustInsidePasses``,
       ``ConstraintStimuli.AsyncFlipFlopGroupsStatesAndCriteria``).
   * - E2
     - A candidate that changes model, corner and options together cannot be blamed on one of them.
     - high
     - Intermediate configurations that change one thing at a time, in the order model file,
       temperature, VDD with its kit header, options. Each step is classed by the floors of the
       corner references on either side of it.
     - ``RunFile.CornerCandidateSplitsOneChangeAtATime``, ``RunFile.MixedCandidateEndsWithItsOptions``,
       ``reports/asap7_tt_deltas.txt``
   * - E3
     - A check at the written value and 30 % short of it accepts a 28 % error against a 5 % or 2 ps
       gate.
     - high
     - Move toward failure by the larger of 5 % and 2 ps, and run the gate at fixed unseen points in
       CI.
     - ``ConstraintGate.ATableThreePicosecondsOffFailsEitherWay``, ``ConstraintGate.BoundIsFivePercentOrTwoPicoseconds``,
       ``crossrun constraint-gate`` in stage ``own-checks`` (one drawn point a table at every corner)
       and ``reports/constraint_gate_CORNER_CELL.txt`` (two points a table).
   * - E4
     - A CLK-to-output criterion makes the latch's setup depend on the bench's pulse width.
     - medium
     - For DHLx1, require the stored value after CLK falls and bound the degradation of D to Q.
     - DHLx1's arcs, hidden power and leakage are built on the same bench as the flip-flops
       (``CellStimuli.LatchArcList``, ``LatchRampEnergy.*``). Its setup is read at the data edge
       with the value stored after CLK falls (``ConstraintStimuli.TransparentLatchSetupFollowsTheDataEdge``),
       and ``LatchSweep.SetupFallEntryMatchesADataEdgeSweepAtTwoHighTimes`` sweeps the D edge at two
       CLK high times 150 ps apart.
   * - E5
     - The channel current ``ids`` holds no capacitive current, so subtracting C_GS dV_GS/dt from it
       reports negative short-circuit energy for a fast input and a large load.
     - high
     - E_sc is VDD times the integral of the source probe plus I_GS, and ``ids`` alone is the second
       opinion. ``ids`` never has I_GS taken off. On the test inverter the probe reads the channel
       current less I_GS, so the probe is the current that carries the gate-capacitance term.
     - ``ShortCircuitInverter.FastEdgeIntoLargeLoadIsNotNegative`` (5 ps into 46.08 fF: E_sc
       -0.00007 fJ, ``ids`` 0.00004 fJ, the probe alone -0.0051 fJ), ``reports/asap7_sc_share.txt``.
   * - F1
     - The source probe reads ``ids`` less I_GS within 0.0008 fJ, so a comparison of E_sc with the
       probe cannot tell a flipped sign of I_GS from correct code.
     - high
     - The second opinion is the integral of ``ids``. On the project's test inverter (20 ps into
       2.88 fF at tt) the two differ by 0.0027 fJ, so the bound is 0.004 fJ, and a flipped I_GS misses
       it by 0.0127 fJ.
     - ``ShortCircuitInverter.ProbeAndChannelAgree``, ``[[fault]] gate_current_sign``
   * - F2
     - Four or five bisection runs leave a setup 2 to 4.3 ps from its boundary, past the 2 ps gate.
     - high
     - Bisection to 0.5 ps from a linear extrapolation of two neighbours, on a fixed sub-grid in CI.
     - ``ConstraintSearch.FindsTheBoundaryWithinTheEndWidth``, ``ConstraintStart.*``,
       ``ConstraintSweep.SetupRiseEntryMatchesADataEdgeSweep`` (a sweep of the data edge in 0.25 ps
       steps), ``[[fault]] constraint_rise_fall``; runs per entry in ``reports/asap7_constraints.txt``.
   * - F3
     - A rail band over the whole run fails every working hold after a uic start, because QN takes
       about 290 ps to reach its rail.
     - medium
     - The band runs from the first edge of the measured event, and the rail is checked just before it.
     - ``StillCriterion.ARuntBeforeTheEventIsNotCounted`` (a runt before the event passes, an event
       that starts off the rail cannot be judged), ``StillCriterion.AMissingOrEmptyWaveformCannotBeJudged``;
       every constraint trial restarts from its conditioned state and checks its output at the rail
       at the event's first edge.
   * - F4
     - A candidate with SS models at 100 C blames its twelvefold leakage rise on the model file.
     - medium
     - Temperature is its own step of the split: model file, temperature, VDD with its header,
       options.
     - ``RunFile.CornerCandidateSplitsOneChangeAtATime`` (the ``ss`` candidate splits into
       ``ss-models-at-tt``, ``ss.temperature`` and ``ss``), ``RunFile.MixedCandidateEndsWithItsOptions``,
       ``CandidateModels.MixedCandidateSplitsLeakageBetweenModelsAndTemperature`` (the kit inverter
       reads 0.68 of its tt leakage with SS models and 17 times it at 100 C)
   * - F5
     - A key computed from the configuration returns the unpatched candidate's vectors to a fault
       copy, so the planted fault survives.
     - medium
     - The key is made from the exact text handed to ngspice and the bytes of every file that text
       names, and every ``[[fault]]`` command starts from an empty cache inside its copy. The deck
       does not name its configuration, and the initial conditions of a restart enter the key as
       the ``alterparam`` values the circuit holds.
     - ``CacheKey.LoadAndModelBytesEnterTheKey``, ``CacheKey.HeldValuesEnterTheKey``,
       ``CandidateModels.SimulatorReadsTheCandidateModelFile``, the ``command`` of each ``[[fault]]``
   * - G1
     - Yosys cannot read ICGx2's ``statetable``, and a bounded ``sat -ignore_unknown_cells`` proves a
       register with ENA tied high equal to the RTL, because ``sat`` ignores clock pins.
     - high
     - ICGx2 is instantiated in the RTL and read, on both sides of the proof, from its Verilog model
       (a latch open while CLK is low, GCLK = CLK & IQ), which ``signoff`` holds to the transistors.
       The netlist with ENA tied high is one of the proof's own failing cases.
     - The four failing netlists of ``tests/cases/register/proof`` (ENA tied high, the bypass, the
       swapped edge, a QN inverter left out), each of which ``make register`` requires to fail
       ``synth/proof.tcl`` with a counterexample, and the proof of the mapped netlist at tt, ss and ff.
   * - G2
     - DFFHQNx1 at ff, CLK low, D low, QN high reads 184.7 pA on VDD and 178.2 pA on VSS less the
       inputs. The VDD probe moves past 3 % under the floors while the VSS side moves 0.07 %, so a
       rule that lists a state by the gap between the sides lists a stable reading, and a flipped
       input sign moves the reading by only 2 %.
     - medium
     - Every hold reads both supplies and every input probe in the same run. The VSS side less the
       inputs is written and judged by its own floor reruns. The gap is reported per state and
       never gates, and the sign of the input probes has a test of its own.
     - ``SupplyReadings.*``, ``ReadHold.*``, ``LeakyInputInverter.*`` (a 1 GOhm resistor from the
       input to VSS moves the raw VSS side by VDD/R and leaves the reading alone), the fault
       ``input_probe_sign``, ``LeakageChannels.FlipFlopVssProbeMatchesDeviceCurrents`` (the VSS probe
       of one DFFHQNx1 state against the currents of every device that reach VSS),
       ``reports/asap7_leakage_sides.txt`` (both sides and their floors at every corner)
   * - G3
     - The kit's DFFHQNx1 setup bends 0.58 ps above its chord between grid points, so a gate that
       must pass at the interpolated value fails inside 2 ps, and a floor rerun's 0.5 ps bracket
       moves the written value by up to its width.
     - medium
     - The boundary is estimated inside the last bracket from the criterion's measure, floor reruns
       start from the reference's bracket, and the unseen-point gate is two-sided with the
       specification's bound.
     - ``ConstraintSearch.FindsTheBoundaryWithinTheEndWidth`` (a linear measure is estimated exactly,
       not to the bracket's width), ``ConstraintSearch.AFailEndWithoutMeasureEstimatesAlongThePassingSide``,
       ``ConstraintGate.ASurfaceThatBendsHalfAPicosecondBetweenGridPointsPasses``, the floors of
       ``reports/asap7_constraints.txt``.
   * - G4
     - SDFHx1's constraints at one corner take about 96 minutes on 2 cores for the reference alone,
       past a 240-minute session once floors are added.
     - high
     - A batch is one cell, one corner and one arc group, a finished group is kept in the
       repository, and ``crossrun plan`` prints a batch's runs and CPU time before it starts.
     - ``Plan.*``, the batches in ``constraints/asap7/``, ``make constraints``.
   * - G5
     - CI took about 47 minutes on 2 cores, of which the five fault builds took 985 s, each
       compiling the core library from nothing.
     - high
     - Every fault build uses ccache in a folder that ``.ci/run`` makes, so a fault's fresh tree
       recompiles what its patch touches and the patched file still recompiles (D12 holds).
     - The ``command`` of each ``[[fault]]`` in ``signoff/asap7.toml``, the stage times in the CI
       section of ``doc/results.md``
   * - H1
     - SDFHx1's low pulse storing a 1 allows four states, and the search ran only in the first (D low,
       SE and SI high). ``signoff`` found the cell still failing 2 ps above the written 25.98 ps (tt,
       5 ps slew) with D high and SE and SI low, ff was short the same way, and our gate passed
       because it repeated the first state.
     - high
     - A pulse width is searched in every state that its ``when`` allows and written as their
       entry-wise largest. The gate tries, at each point, the state whose kept table is largest
       there, and refuses a written table that is not the largest of its batches.
     - ``ConstraintStimuli.ScanFlipFlopPulseStates`` and ``.ClockGateEnableArcsAndPulses`` (the states
       of every pulse table), ``StateTables.*`` (the largest in both orders, a failed state leaves the
       table out), ``SettingState.*``, ``ScanSweep.LowPulseStoringAOneHoldsInTheStateThatWasShort``
       (the state that was short, at 5 ps), the rebuilt pulse batches of SDFHx1 and ICGx2 at tt, ss
       and ff, and ``signoff``'s pulse items on them; the fault ``pulse_first_state``
   * - H2
     - ``equiv_simple -seq`` steps every flip-flop on every time step, so it proved a netlist with a
       swapped clock edge, and one whose gated flops bypass ICGx2, equal to the RTL, and it has no
       model for a latch or an asynchronous reset.
     - high
     - Both sides read the same cell models and are flattened, ``clk2fflogic -nopeepopt`` and
       ``miter -equiv`` build the miter and ``sat -tempinduct`` proves it, with the swapped edge, the
       bypass, ENA tied high and a lost QN inverter as the proof's failing cases. The miter compares
       every register bit as well as the outputs, matched by name (``NAME[BIT]_reg``): on outputs
       alone the induction was still undecided at 20 steps, because with EN low a gated register can
       hold a difference for any number of cycles.
     - ``make register`` in CI's own checks: the proof of each corner's netlist and the four failing
       netlists of ``tests/cases/register/proof``, which must fail with a counterexample. The cell
       models are held to the transistors by ``signoff``'s logic check through ``[library] verilog``.
   * - H3
     - GCLK's output resistance is 12 to 60 times an on-chip Z0 of 50 to 200 ohm, so a line and its
       capacitance agree at every slew and a lumped-limit gate on such lines cannot fail.
     - high
     - Z0 is set from GCLK's output resistance at the corner (R/2, R and 2R into 23.04 fF), with one
       100 ohm line as the case a design meets, and the gate holds delay, transition and internal
       energy to 5 % without the fJ term.
     - Not built yet (step 13), ``crossrun:R27`` in ``signoff/pending``
   * - H4
     - A pending row named the register's timed paths, an accuracy gate, under a key that the
       pending check did not refuse.
     - medium
     - A built gate fails CI on a miss without reading the pending list (the playback, kit median and
       constraint gates do). A gate not built yet stands only as a part not built under its own key.
     - ``PendingCheck.AccuracyGateOnTheListFails``, and the row ``crossrun:register-paths`` (timed
       paths, not built yet) in ``signoff/pending``; the mapping, proof and ``report_power`` are built
       and their row is gone
   * - I1
     - States reached through D leave floating nets elsewhere: a low CLK pulse 3.1 ps short at ss,
       hidden sums 1.3 times the bound at ff.
     - high
     - Both histories run; constraints take the larger, hidden entries a pair both meet.
     - ``FunctionalHistory.*``, playback
   * - I2
     - An edge storing the value already held leaves another floating voltage: 1.10 times the bound at
       ff.
     - high
     - Each history runs again with the value stored twice; hidden entries serve all.
     - ``RestoredSequence.*``, ``FunctionalHistory.ScanRestoreAtFf``, playback
   * - I3
     - Under the 4 ps step every history of one hidden table bows between 160 and 320 ps at ff, so
       its two entries miss 217 ps.
     - medium
     - That table gains 220 ps (``cells/added_slews.tsv``).
     - ``AddedSlews.*``, ``FunctionalHistory.AsyncClockFallAtFf``, playback
