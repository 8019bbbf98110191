Design review findings
======================

These are the findings R1 to R11 of the review of the plan, made before any code, the four cases of a second review of the plan that held against it, the findings made after the first cells landed (R11 again, R12 to R14), in the review of the changed plan (R15 to R19) and after the ageing, ECSM and next-cells landing (R20 to R22, R24, R25), with the clock gate (R26), for the clock pulses (R27, R28), for the constraint grids (R29), and for what the tables describe (R30). Each row gives the fix in the design as built or planned, and what covers it: a unit test (GoogleTest suite.name), a command, a planted fault, a signoff check, or the row of signoff/pending where the part is not built yet. The severities of R1 to R11 are the first review's, and those of the four cases are ours.

.. list-table::
   :header-rows: 1
   :widths: 24 8 38 30

   * - Finding
     - Severity
     - Fix (or the reason for none)
     - Covered by
   * - R1. Composing a periodic pattern in double precision loses slow defects, because each step's factor rounds to 1.0 and the N-fold sum becomes 0/0.
     - high
     - Each step keeps its decrement through ``expm1``, the pattern composes the decrements (1 − A = d1 + d2 − d1·d2 step by step), and the N-fold power goes through ``expm1`` and ``log1p``.
     - AgingPattern.TenYearsAt100MHz (15 defects with tau from 1e3 to 1e10 s against a binary128 reference, 1 µV; measured 3e-12 µV), AgingClosedForm.StressStep, AgingClosedForm.StressThenRecovery; planted fault tests/faults/tau_swap.patch
   * - R2. An aborted transient, or a deck that failed to load, returns 0 from ngSpice_Command and was read as a result, so a removal trial could pass on an empty run.
     - high
     - A run counts only with status 0 for each command, no error or abort line in the output and the last time point at the stop time. Failed transients are retried twice at a smaller step and then fail the job. Both ends of a bisection bracket are simulated first and must pass and fail.
     - SpiceValidity.AbortedTransientFailsAfterTwoRetries, SpiceValidity.MissingIncludeFailsTheJob, SpiceValidity.StopTimeWithinOnePartPerMillion, SpiceValidity.EmptyPlotFails, SpiceValidity.ErrorLineInTheLogFailsACompleteRun, Bisect.BothEndsAreSimulatedBeforeAnyMidpoint, Bisect.BothEndsPassingIsRefusedNamingBothOutcomes, Bisect.BothEndsFailingIsRefusedNamingBothOutcomes; planted fault tests/faults/truncated_run_counts.patch
   * - R3. Results were not tied to the netlist and dvth.json they came from, so a changed profile could be served from the cache and merged without notice.
     - high
     - The cache key hashes the content of each file a deck reads, the ngspice version, libngspice and the measurement version, and for an aged run the SHA-256 of the dvth.json whose shifts reach ngspice through the callback. Written libraries record the kit netlist's SHA-256 and "fresh" or the dvth.json's SHA-256, with the profile and ensemble and their hashes. ``char`` refuses to overwrite a library made with other shifts (or fresh where aged is asked) unless given ``--force``. Merge's refusal of mixed provenance comes with merge.
     - SpiceCache.ChangedIncludeContentIsAMiss, SpiceCache.ChangedMeasurementVersionIsAMiss, SpiceCache.MissingIncludeFailsTheKeyNamingTheFile, AgedCache.OtherShiftsMissTheCacheAndChangeTheResult, CharCommand.AgedRunRefusesToOverwriteAFreshLibrary, CharCommand.AgedRunRefusesALibraryOfOtherShifts, CharCommand.FreshRunRefusesToOverwriteAnAgedLibrary; merge part: ``plan:proof:merge-provenance``
   * - R4. Constraints whose passing outcome is a steady output (hold, removal, the clock gate's disabling edge, pulses) converge onto a runt or a metastable boundary.
     - high
     - Steady-output rule: the output stays within 10 % of its rail over the whole run up to the end of the following clock phase. Output-edge rule: at most 10 % pushout, then held at the new rail to the window's end. A flip-flop's hold is also tried from the opposite stored value under the edge rule, and the larger value is written.
     - TrialSteady.ReturningRuntOfThirtyPercentFails (a synthetic waveform), TrialSteady.WiggleOfElevenPercentFails, TrialEdge.PushoutJustPastFailsBothSenses, FlipFlopArcs.SetupAndHoldOfDataRising; signoff's arcs check (each constraint works 5 % above its table value and is disturbed 30 % short of it); planted fault tests/faults/runt_passes.patch; ``forecastlib offgrid`` (hold and removal classes); clock gate: ClockGateArcs.EnablesAgainstTheClosingEdgeWithTheOtherEnableLow (the steady rule for a disabling setup and an enabling hold), ``forecastlib offgrid`` on sg13g2_slgcp_1's setup and hold
   * - R5. Constraint tables on the kit's unrefined 4 by 4 index miss 5 % or 2 ps between points.
     - high
     - Constraint and pulse-width grids are refined by the same midpoint rule as delays, with the two 0.25 ps bisection tolerances taken off the bound first.
     - ``forecastlib offgrid`` (fails above 5 % or 2 ps per class), GridRefine.SquaresInBothAxesInsertAlongBoth, GridRefine.OneDimensionalGrid, GridRefine.InsertionsStopAtTheRoundLimitAndMissesAreReported, OffgridPoints.FourRoundsOfMidpointsNeverReachThem
   * - R6. CI's aged sign-off needs aged netlists of all six cells, not only the characterised sample.
     - high
     - CI runs ``forecastlib age`` on all six cells of the profile and ``forecastlib netlists`` writes the fixed-source aged netlist of each into build/aged/tt_aged. This costs one settling run per cell and distinct state.
     - CI itself (``make check``, then ``signoff run signoff/aged.toml``, which fails on a missing netlist); AgedNetlist.LatchOfTheKit, AgedNetlist.WriterRefusesBeforeWritingAny
   * - R7. Transient counts and the cost per transient were under-budgeted.
     - medium
     - Decks are loaded once and each point moves the sources and loads with ``alter``, without the ``reset`` that ``alterparam`` needs. States are set with ``.ic`` from a settling run to keep windows short, step ceilings follow the expected slew, trials leave the step to ngspice's error control, reference runs are shared, and CI characterises a fixed sample (sg13g2_dlhrq_1, fresh and aged); both first cells do not fit in 45 minutes on two cores.
     - ``forecastlib bench``, SpiceSession.AlterMovesSourcesAndCapacitorsWithoutReset, the run counts and worker seconds in build/reports/char-tt.json, the CI wall time printed by .ci/run, the Budgets section of doc/design.md; ``plan:ci:sample-dfrbpq_1``
   * - R8. Internal energy at large loads is a small difference of large numbers, and a window ending at the 98 % crossing reads about a third low.
     - medium
     - The energy window ends only when the output is within 0.1 % of its rail and the supply current within 0.1 % of its swing about the final value, held for a stretch. Otherwise the run is repeated longer.
     - MeasureEventEnd.SupplyCurrentDecidesWhenItSettlesLast, MeasureEventEnd.RunEndingWhileTheCurrentStillFallsGivesNothing, MeasureEdge.RunEndingBeforeTheSupplySettlesIsIncomplete; ``forecastlib powercheck`` at 300 fF
   * - R9. Worker memory grows with every job, because ngspice keeps each circuit and plot.
     - medium
     - Plots are destroyed after each run, ``destroy all`` and ``remcirc`` follow each deck, and a worker is replaced after 40 decks.
     - SpiceWorker.ResidentMemoryStaysBoundedOverAThousandDecks, SpiceWorker.WorkerIsReplacedAfterItsDeckCount
   * - R10. scale had no method for scalars, 1-D and constraint tables, and no configuration judged its output.
     - medium
     - Scalars and constraint tables are to be re-simulated at the new temperature and the output judged by its own signoff configuration. Not built.
     - ``plan:tool:scale``
   * - R11. An energy check that integrates the same event twice cannot catch swapped rise and fall energy.
     - medium
     - ``forecastlib powercheck`` compares rise_power and fall_power separately with a hand calculation from a separate batch ngspice run, so energy with the load's C·V² (about 430 fJ at 300 fF) on the wrong edge cannot pass. A swap of the two tables' labels is the second look below.
     - ``forecastlib powercheck``, PowerCompare.PlantedSwapOfRiseAndFallFailsBoth, PowerHand.OnlyTheRiseCarriesTheLoad; planted fault tests/faults/load_energy_on_wrong_edge.patch; label swap: planted fault tests/faults/energy_labels_swapped.patch, caught by ``make fault-powercheck``
   * - Case 1. A mission profile did not give the cells' initial stored state or carry it through the profile.
     - high
     - The profile gives each cell's initial stored state (0, 1 or ``either``) and ``age`` carries it through every vector and segment by the cell's function. A repeated pattern steps its first periods one at a time and uses the N-fold map only from the first period whose start state came before. With ``either``, each transistor takes the larger of its shifts from the two levels, and the aged library's header says so.
     - AgePlan suite; dvth.json of the CI run (segment shifts per transistor)
   * - Case 2. A clipped pulse, which switches the output and lets it fall back, passed the output-edge rule.
     - high
     - The edge rule holds the output within 10 % of the new rail from its arrival to the end of the following clock phase and refuses any return across 50 %.
     - TrialEdge.ClippedPulseThatFallsBackFails, TrialEdge.ClippedFallingPulseFails, TrialEdge.DipBackBelowHalfFails, TrialEdge.DropOutOfTheNewRailBandFails, TrialEdge.EdgeAfterTheWindowFails; clock gate part: TrialEdge.GatedClockCutOffBeforeTheClockFallsFailsWithANegativeMargin, TrialEdge.GatedClockPulseShortOfTheRailWhenTheClockFallsFails, ClockGateSecondRun.HighPulseIsWholeAtTheTableValueAndNotShortOfIt
   * - Case 3. The latch lacked its clear-to-output arcs and the clear pulse width.
     - high
     - RESET_B to Q on assertion (clear, in the three side states with Q high), RESET_B to Q on release while transparent (combinational_rise, when "GATE&D"), and min_pulse_width of RESET_B low in the two closed states.
     - LatchArcs.ClearInThreeSideStates, LatchArcs.ReleaseIntoAnOpenLatch, LatchArcs.ResetPulseLowInTwoClosedStates, LatchArcs.Counts; signoff's liberty and arcs checks; ``forecastlib offgrid`` (min_pulse_width class)
   * - Case 4. The per-time-step proof could pass with an engine that never ages, because two zero shifts agree.
     - medium
     - The proof uses a test ensemble with time constants near the transient's length and fails unless every stressed transistor it compares has at least 1 mV of final shift. Not built.
     - ``plan:proof:per-time-step``
   * - R11, second look. A swap of the rise_power and fall_power labels passed the power check, because the two internal energies at 300 fF differ by only 3.6 % (dfrbpq_1) and 4.4 % (dlhrq_1) against its 5 %.
     - medium
     - The energy bound is 1.5 %, from the measured agreement of the two simulations (0.17 to 0.82 % on all four energies), so the swap fails both edges of both cells. The check also compares the first ``when`` group of the clear arc.
     - PowerCompare.LabelSwapOfTheFirstCellsIsRefused, PowerCompare.JustInsideAndJustPastTheBoundAboveAndBelow; planted fault tests/faults/energy_labels_swapped.patch, caught by ``make fault-powercheck``
   * - R12. An output arc's energy followed the slowest side state, so RESET_B to Q's fall_power of dfrbpq_1 jumped between states whose delays differ by a fraction of a picosecond and whose energies differ by about 10 % (11.4 % between neighbours that agreed within 1 %).
     - medium
     - Each side state keeps its own energy, and where an output's arcs from one related pin have several side states, internal_power is written per state under ``when``. The delay is the slowest state's and the transition the largest (R22).
     - SideStates.EachStateKeepsItsOwnEnergy, SideStates.EnergyOnlyFromTheNominalLoad, OutputPower.TwoStatesGiveTwoWhenTablesWithTheirOwnValues, EnergySteps.CommittedLibrariesHaveNoStepsPastThreePercent (largest step now 2.3 %); ``forecastlib powercheck`` (clear arc ``when`` group)
   * - R14. The specification's error histograms per arc class against the kit's tables were neither reported nor listed.
     - low
     - ``forecastlib kiterrors`` reads signoff's comparison file and prints count, median, 90th percentile, worst and 5 % bins per cell and arc class. It judges nothing.
     - KitErrorsSummary and KitErrorsFailure suites; printed by ``make signoff`` in CI; doc/kit_errors.txt
   * - R19. OpenSTA's report_power adds an internal_power group without ``when`` on top of the ``when`` groups, so the input pins' mean groups made a clock-only dfrbpq_1 draw 3.99 µW where its tables give 2.0 µW.
     - medium
     - No group without ``when`` is written beside ``when`` groups, on inputs or outputs. Report_power then agrees with an ngspice run of the same stimulus within 0.06 % (dfrbpq_1) and 0.01 % (dlhrq_1).
     - ``forecastlib powercheck`` (report_power at 100 MHz against ngspice, 10 %), PowerSta.WhenGroupsAloneGiveTheHeldStatesEnergy, OutputPower.GroupWithoutWhenBesideWhenGroupsIsRefused
   * - R13. Constraint and pulse searches cost about 8 transients each (15 per hold value), twice the plan's budget, so CI held only one cell fresh.
     - medium
     - The first bracket is centred on a guess from the series' refined neighbours (log-linear plus a quadratic along the axis that bends most) and is 0.5 ps wide where that guess exists; inside the bracket ITP places trials on the margins. Runs per search fell to 4.3 to 7.9 by kind and cell (from 7.5 to 10.9), and all runs of both cells from 29,441 to 21,118.
     - GridFirstGuess suite, SearchMargins suite; per-table and per-kind counts in the run report (Search in doc/design.md)
   * - R15. False position on a step-like hold margin keeps landing on the flat side and needs more runs than halving.
     - medium
     - ITP with no slack over halving: it interpolates where the margin allows and falls back to the midpoint otherwise, so no search needs more trials than halving the same bracket.
     - SearchMargins.NeverMoreThanHalvingOverManyBrackets (smooth, step-like and clipped margins over brackets of 0.3 to 200 ps), SearchMargins.EveryShapeEndsWithAPassAndAFailWithinTheTolerance
   * - R16. A failing edge-rule trial whose output is clipped or reverts has nearly the passing trial's pushout, so a margin of pushout alone keeps its sign.
     - medium
     - The edge rule's margin is the smallest of the old-rail, pushout and new-rail slacks, and is negative on every fail; brackets are kept by outcome.
     - TrialMargin.EveryFailingEdgeTrialHasANegativeMargin, TrialMargin.ClippedOutputWithANormalDelayIsNegativeThoughItsPushoutSlackIsNot, SearchMargins.MarginOfTheWrongSignDoesNotMoveTheBracket
   * - R17. Fresh and aged dfrbpq_1 with the brief's faults would come to about 50 minutes of CI on two cores.
     - medium
     - The CI budget is built from measured figures (Budgets in doc/design.md). Both first cells as the fresh sample did not fit, so the latch, at about 40 % of the flip-flop's cost, is the sample fresh and aged, and each planted fault runs the cheapest test that sees it (the pMOS polarity fault the device test). CI with ageing and ECSM took 2,942 s.
     - the CI wall time that .ci/run prints; Budgets in doc/design.md; ``plan:ci:sample-dfrbpq_1``
   * - R20. sg13g2_dfrbp_2's CLK to Q tables were taken with Q_N at 10 fF, and Q's delay falls as Q_N's load grows (221.3 ps with Q_N open, 210.3 ps at 10 fF, 201.1 ps at 100 fF, at an 18.6 ps clock slew and 1 fF on Q), so for the usual open Q_N the table was about 5 % fast.
     - high
     - Every delay and slew run of a cell with more than one output is made with the other outputs at 1, 10 and 300 fF (the smallest index load, the constraint load and max_capacitance) as further side conditions, and the slowest delay is written. Energy stays at 10 fF. Constraint trials take the other outputs at 1 fF, where setup, hold and recovery came out largest, and pulse trials run at all three loads because the high clock pulse grows with Q_N's load. The library header states the rule, and doc/design.md (The other outputs' load, Trial rules) gives the figures.
     - SideStates.DelayFallingWithTheOtherLoadTakesTheSmallestLoad, SideStates.DelayRisingWithTheOtherLoadTakesTheLargestLoad, SideStates.StatesAndLoadsTogetherInEitherOrder, OtherLoads suite, Provenance.StatesTheBoundingRuleWithTheOtherLoads, OtherOutputLoad.DirectDelayOfQTakesQNAtItsSlowestLoad (the off-grid check's direct runs against a batch ngspice run with Q_N at 1 fF and at 10 fF); ``forecastlib offgrid`` and ``forecastlib playback``, which run each point at all three loads (the off-grid check fails the library committed before, on the slew and min_pulse_width classes); the ``bounds`` entries of the run report
   * - R21. Aged libraries existed for two cells only, although ``age`` and the fixed-source netlists cover all six, and the pending list named neither missing aged corner.
     - medium
     - sg13g2_dfrbp_2 and sg13g2_dllrq_1 are characterised aged and committed under lib/aged/tt_aged, signoff/aged.toml judges all four cells, and ``make offgrid-aged`` runs on all four. The two cells not characterised then, sg13g2_sdfbbp_1 and sg13g2_slgcp_1, followed with fresh and aged libraries, and signoff/aged.toml judges all six.
     - ``signoff run signoff/aged.toml`` in CI, ``make offgrid-aged``
   * - R22. Transition tables took the slew of the side state whose delay was slowest, so where two states' delays cross and their slews differ the written edge was too fast: sg13g2_dfrbp_2's RESET_B to Q_N rise_transition fell with a growing input slew in 16 entries, about 30 % optimistic at 252 ps and 6.6 fF.
     - high
     - A transition table without ``when`` holds the largest transition over its side conditions, taken apart from the delay. The ECSM waveform is that of the largest transition, moved later so that it crosses 50 % at the written delay; its 50 % and 20 to 80 % check is unchanged, and playback compares the replay with the latest receiver delay and the slowest receiver slew over the real runs. The largest change of a committed transition table was +17.5 ps (+25.8 %), sg13g2_dfrbp_2's RESET_B to Q_N rise_transition at 329.4 ps and 23.4 fF.
     - SideStates.SlowestDelayAndLargestTransitionAtEachPoint, SideStates.StatesWhoseDelaysCrossGiveTheLargerSlewInEitherOrder, SideStates.WaveformIsTheWidestEdgeMovedToTheSlowestDelay, Waveforms suite, PlaybackBounds suite; ``forecastlib offgrid`` (slew class); ``forecastlib playback`` of the sample in CI
   * - R23. The scan flip-flop and clock gate items asked CI to play back their committed libraries, which are NLDM views without ECSM groups, so playback could not run on them.
     - medium
     - Those cells are played back from the full libraries that ``make char`` and ``make char-aged`` build, and doc/design.md (Playback) gives the figures with the run that made them. CI plays back the sample, whose full libraries it builds, as before.
     - ``forecastlib playback`` of sg13g2_sdfbbp_1 and sg13g2_slgcp_1 on their full fresh and aged libraries (Playback in doc/design.md); ``plan:ci:sample-dfrbpq_1``, which names the cells CI does not rebuild
   * - R24. CI took 2,767 to 3,594 s of its 60 minutes, and every queued item adds minutes (two more cells, Slurm, round trip and timed paths, per-time-step, a third configuration).
     - high
     - Room made first, with every check kept and no written value moved: the result cache as one append-only file per process, so that signoff's two copies of the project for each fault no longer carry 22,078 result files; delay runs without energy end at the output's 98 % crossing; the off-grid check runs in two batches with ±1 ps first brackets; the power check runs two batch runs at a time, the longest first; each fault's command runs the least that catches it; the test sources compile without optimisation. Stops for failing trials were built and tested and taken out again, because on two cores they cost more than they saved. Quiet two-core clean clones took 2,421 s and 1,716 s before, 1,819 s and 1,368 s after, paired by time (doc/design.md, Room in CI).
     - DelayStops.LatchDelaysAndSlewsAreTheSameEitherWay, StopWatch suite, SpiceCache suite, PowerFigures.UnknownOrNoFigureIsRefusedBeforeAnyRun; signoff's [[rebuilt]] checks, which hold the committed sample to what CI builds; the step and wall times that .ci/run prints
   * - R25. Choosing the other output's load by the slowest delay alone takes Q_N open for Q, while Q's rise slew peaks near 10 fF (22.65 ps against 20.57 ps at 1 fF).
     - medium
     - The transition is the largest over the other outputs' loads (1, 10 and 300 fF) as over side states, so Q's rise_transition comes from 10 fF at most points while its delay comes from 1 fF. Over eleven Q_N loads from open to 300 fF no slew exceeded the one at 10 fF by more than 0.14 ps.
     - SideStates.DelayFallingWithTheOtherLoadTakesTheSmallestLoad (delay from one load, transition from another); ``forecastlib offgrid``, which draws every off-grid point at all three loads
   * - R26. A rising output's internal energy took the load's whole C·V² off, while the event window ends with the output within 0.1 % of VDD, so up to 0.43 fJ at 300 fF that the supply had not yet delivered was counted as the load's. The clock gate's CLK to GCLK rise_power at 300 fF came out 11.72 fJ against 11.90 fJ from the power check's 15 ns run, 1.51 % apart against a bound of 1.5 %.
     - medium
     - The load's share is VDD times the charge it took over the window (its capacitance times the output's rise there). The clock gate's table gives 11.86 fJ, 0.29 % from the power check. The energy runs carry a new cache description and the library header states the rule. Every committed library is now written with it; rebuilding moved rise_power by at most 0.176 fJ.
     - MeasureEnergy.RisingOutputShortOfItsRailTakesOffOnlyTheChargeTheLoadTook, Provenance.StatesTheBoundingRuleWithTheOtherLoads; ``forecastlib powercheck`` (the clock gate's enabled rise_power); planted fault tests/faults/load_energy_on_wrong_edge.patch
   * - R27. Clock and enable pulses were tried storing a 1 only; a 0 needs up to 109 ps more (dllrq_1 GATE_N low, 1.9 ns).
     - high
     - Both values are tried, the widest written; 1-D grids also check quarter points.
     - ClockPulseSecondRun; faults pulse_stores_one_value, pulse_grid_centre_only
   * - R28. Pulse grids left 18.6 to 80.8 ps unsplit, so aged slgcp_1's low CLK table lay 12.25 ps high at 70 ps.
     - high
     - Five pulse rounds, unfinished tables left out, two off-grid points below 70 ps.
     - GridRefine.PulseRoundsReachTheBendAtSmallSlews, fault pulse_rounds_of_a_2d_grid
   * - R29. Constraint grids checked cell centres only, where setup's opposite bends cancel: aged sdfbbp_1's falling-D setup lay 9.50 ps high.
     - high
     - Edge midpoints checked too; an off-grid point there.
     - GridRefineEdges suite, fault constraint_grid_centre_only
   * - R30. The kit's netlist has no wiring parasitics; against the extracted layouts the tables miss 5 % or 2 ps.
     - low
     - README.md and doc/design.md say the tables describe the cells without parasitics.
     - the docs alone
