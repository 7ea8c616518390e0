Design review findings
======================

The review of the architecture raised eight findings, R1 to R8. The table gives, for each, the
failing case, its severity, what the design does about it and the test or run that covers it.
Where the covering part is not built yet, the part is named and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - sky130 nor4_2 pull-down X7 (nfet_01v8, W 0.65 um, L 0.15 um): the area law with the bare
       kit coefficient gives 10.7 mV, while the kit's geometry factor makes it 32.2 mV.
     - high
     - The area-law coefficient is fitted per kit and device kind to the kit's own effective
       mismatch sigma, with the residual reported per size, and a 300-device sample of the kit's
       ``delvto`` is the second simulation.
     - Release 2 area-law test (not built; pending row ``idelcalc:plan:area-law``).
   * - R2
     - sg13g2 buf_8 under ``PDK=sky130A``: the kit's ``.spiceinit`` loads the osdi files from the
       wrong kit, ngspice exits 1, and the failure was retried into a quiet pending cell.
     - high
     - Every sg13g2 ngspice process runs with ``PDK=ihp-sg13g2`` from ``kits/sg13g2.toml``, and
       the deck text holds its own ``pre_osdi`` lines. A non-zero exit, or an error printed before
       the first analysis, stops the run with the ngspice lines and a non-zero exit, with no retry
       and no pending row. The cache key covers every nested model file, the osdi binaries and
       ngspice's ``spinit``.
     - Unit tests ``BrokenSetup.MissingModelFileFails``,
       ``BrokenSetup.UnloadableOsdiFailsWithTheNgspiceMessage``,
       ``Cache.NestedModelFileChangesTheKey``, ``Measure.SetupErrorsBeforeTheFirstAnalysis``;
       CI characterises sg13g2 nor3_1 and buf_8 from an empty cache.
   * - R3
     - ``abc -liberty`` with only the five listed cells of a kit finds no inverter or two-input
       gate and fails on a 4-bit adder, an AND, an XNOR and a mux.
     - high
     - Each kit's library also carries the kit's inv_1, nand2_1 and nor2_1.
     - All three libraries carry inv_1, nand2_1 and nor2_1, judged by signoff, and the mapping
       tests (``MappingSky130``, ``MappingSg13g2``, ``MappingExtracted``) map a 4-bit adder and a
       4-to-1 mux onto each with ``abc -liberty``.
   * - R4
     - sg13g2 buf_8 correlated sigma with the p-channel signs flipped is caught at the last slew
       and load but not at the middle point; one 100-sample sigma scatters by 7.1 %.
     - high
     - Five named points per arc with fixed seeds, pooled per arc class, and each fault names
       the class that catches it.
     - Release 2 Monte Carlo check and its faults (not built; ``idelcalc:plan:monte-carlo`` and
       the three fault rows).
   * - R5
     - nor4_2 X11 at 10.75 mV: the gate source moves the delay 0.617 ps where ``delvto`` moves it
       0.671 ps; an inverter of hd devices showed 18 %.
     - medium
     - The gate-source check compares the threshold shift at DC and holds the delay ratio to 0.8
       to 1.0 at two named points.
     - Release 2 gate-source test (not built; ``idelcalc:plan:gate-source``).
   * - R6
     - 197,176 transients for release 2 at 49 points, a sky130 model load of about 6 s a process,
       and 0.5 to 3.7 MB of growth per transient without ``destroy all``.
     - medium
     - One deck per arc, side state and edge sweeps all its points in one process. Each analysis
       saves only the input and output and is followed by ``destroy all``. The maximum step is
       5 ps or a tenth of the input ramp. The ``.lib`` section of a model file is written into the
       deck as its own lines, which cut the sky130 model load from 4.4 s to 0.27 s a process in a
       run of one inverter deck.
     - ``TimeStep.MiddlePointAgreesWithTenTimesFinerStep`` on every sample cell; the counts of
       decks, transients and model loads are printed by every characterisation run.
   * - R7
     - sky130 inv_8 fall delay of −72.7 ps at 1.5 ns and 0.5 fF in the kit's tables.
     - medium
     - Negative delays are kept as measured. The slowest side state is the largest signed delay.
       The 3σ/μ figures of release 2 are taken at the middle point and over points of at least
       10 ps.
     - ``SideState.NegativeDelaysPickTheLargest``; the 3σ/μ rule belongs to the release 2
       sensitivity report (not built; ``idelcalc:plan:sensitivity``).
   * - R8
     - The sg13g2 buf_8 tables index the load to 2.4 pF, the template only to 0.3 pF.
     - medium
     - Every arc starts from the kit's own index values of that cell, input and output, read from
       the kit's Liberty file of the corner; ``max_capacitance`` is the last load index.
     - CI characterises sg13g2 buf_8 and signoff's arcs check judges it at its own grid.

Second review
-------------

A second reading of the plan and the specification raised five cases, all in release 2, which is
not built. Each case holds for the plan as written. The rules that answer them are in
:doc:`release2`, and each case stands on ``signoff/pending`` until its check is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - S1
     - The area-law test holds the kit's sample to the kit's own expression, so a product sigma
       with a pfet A_vt of 11 mV um in place of 5.5 passes, and the Monte Carlo check draws the
       same doubled sigma.
     - high
     - The product's sigma per device size is compared with the sampled kit spread and fails
       beyond 15 %; a size where the fitted coefficient lies more than 10 % from the kit's closed
       form takes the closed form.
     - Release 2 area-law test (not built; ``idelcalc:plan:device-sigma``).
   * - S2
     - The pooled ratio R depends only on two sums, so predictions exchanged between points or
       arcs of a class (10 ps and 2 ps transposed) give R = 1.
     - high
     - The predicted sigma is read back from the written tables and compared with the deck at
       the five points; each point's ratio is held to its class's R.
     - Release 2 Monte Carlo check (not built; ``idelcalc:plan:point-sigma``).
   * - S3
     - A Monte Carlo through the same gate sources as the prediction repeats their 5 to 18 % bias,
       so an 18 % low sigma passes at R near 1.
     - high
     - Sensitivity and Monte Carlo decks both shift thresholds through the instance's own
       ``delvto``, added to its nominal value; the gate source is a DC cross-check.
     - Release 2 Monte Carlo deck (not built; ``idelcalc:plan:delvto-draws``).
   * - S4
     - A sigma miss on a cell outside CI's fixed list, or tables regenerated without a new Monte
       Carlo run, neither fails CI nor removes the cell.
     - high
     - Every class's per-point result is committed with its deck cache keys and the digest of
       the tables it judged, and CI fails on a missing, stale or failing result.
     - Release 2 CI step (not built; ``idelcalc:plan:committed-monte-carlo``).
   * - S5
     - The SDF check accepts exchanged rise and fall triplets and μ ± 6σ.
     - medium
     - All six IOPATH values of one nor4_2 instance are compared with a hand calculation to
       0.01 ps.
     - Release 2 SDF test (not built; ``idelcalc:plan:sdf-values``).

Review of the release 2 rules
-----------------------------

The rules of :doc:`release2` changed the architecture, so they were reviewed again against the
requirements alone. Short ngspice checks were run (a 300-device sky130 mismatch sample, the
nominal ``delvto`` of each device, ``alter`` of ``delvto`` on both kits and its sign on p-channel
devices), and the rest was reasoned. The rules were rewritten for every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Finding
     - Severity
     - Resolution
   * - C1
     - A per-point limit of 30 % against 1 fails a correct method with a small bias (68 % of runs
       over 200 comparisons at 10 % bias), and the action on a miss was not stated.
     - high
     - Each point is held to its class's R, with a bound set from the number of comparisons; a
       miss removes the cell and lists it.
   * - C2
     - The statistical per-point limit misses swaps of similar sigmas, moves only two of five
       points under a transposition, and its 0.5 ps floor hides small sigmas off by 2.
     - medium
     - An exact read-back of the written tables against the deck at the five points catches
       exchanges and transpositions; the floor is gone.
   * - C3
     - Writing a draw into ``delvto`` drops the sky130 pfet_hvt nominal of −14 mV (14 % in
       current), and a positive ``delvto`` slows a sg13g2 pmos but speeds a sky130 pfet_hvt.
     - high
     - Draws are added to the nominal, with the sign set per kit and channel type, and tests pin
       both.
   * - C4
     - A fallback to the kit expression decided by a 300-device sample depends on the seed
       (sky130 nfet at W 0.42 um sits on the 15 % limit) and is silent.
     - medium
     - The fallback is decided in closed form at 10 % and listed in the committed report.
   * - C5
     - Choosing between gate source and ``delvto`` by the check's outcome mixes methods.
     - medium
     - Every deck uses ``delvto``; the gate source is a DC cross-check.
   * - C6
     - A digest of the tables alone does not tie a result to its decks, models or seeds.
     - medium
     - Results carry the cache keys of their decks and CI's rerun must reproduce them.
   * - C7
     - "Stands on the pending list until built and passes" let a built, failing gate stay listed.
     - medium
     - Rows stand only while a part is unbuilt.
   * - C8
     - The SDF comparison had no tolerance or sigma kind.
     - low
     - Independent sigma, written to 0.001 ps and compared to 0.01 ps.
   * - C9
     - No tests or faults were named for the new checks.
     - low
     - Tests at each limit and six more faults are named.
   * - C10
     - The correlated draw was undefined.
     - low
     - One shared z per sample scales every device's sigma with the correlated sign convention.

Review of a 2 ps step
---------------------

The middle-point step test failed at the planned step of 5 ps (inv_8 fall slew 34.39 ps against
34.14 ps with a ten times finer step), so a maximum step of 2 ps was proposed and reviewed
against the requirements. That review was reasoned without simulation. A characterisation at 2 ps
was started and stopped before it had finished the sky130 cells, so its run time was not measured.
The step stays at 5 ps, and a point whose measured output slew is under twenty steps is
simulated again at a twentieth of that slew, which ties the step to the output edge as T4
proposed. That rule had a review of its own, below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Finding
     - Severity
     - Resolution
   * - T1
     - The middle point is not where a step error shows first; the fastest output edges (small
       load, small slew) are, and inv_8 and buf_8 there were not checked.
     - high
     - ``TimeStep.FastestEdgesAgreeWithTenTimesFinerStep`` checks the three smallest slews at the
       smallest load of every sample cell. At 5 ps alone, 15 of its 24 points missed, the worst
       being the inv_8 rise slew at 53.13 ps and 0.5 fF (15.05 ps against 13.57 ps); with the
       finer rerun of sharp edges, none does.
   * - T2
     - Below 40 ps the 0.2 ps floor decides, and a reference run that only lowers the maximum step
       cannot see errors where ngspice's own truncation control already sets the step.
     - low
     - Misses are reported in ps. With ``trtol=1`` in both runs the inv_8 fastest-edge errors
       stayed at 0.07 to 0.7 ps, so it was not adopted and the reference stays a ten times finer
       step.
   * - T3
     - The CI budget at 2 ps on 2 cores was not shown to fit.
     - medium
     - Not measured; the change was withdrawn and the step rule stays open.
   * - T4
     - Cheaper ways to the same accuracy exist: ``.option autostop`` with ``.meas`` in the netlist to
       cut the settling tail, a step tied to the expected output edge, a lower ``trtol``.
     - medium
     - A step tied to the measured output edge was built, as a second analysis in the same
       process for edges under twenty steps only (E2).
   * - T5
     - The text did not say whether "a tenth of the input ramp" means the table slew or the full
       ramp, nor that ``.option interp`` is not used.
     - low
     - The reference manual now says the full rail-to-rail ramp and that crossings are
       interpolated between accepted time points.

Review of the finer rerun of sharp edges
----------------------------------------

The rerun rule was reviewed against the requirements. It was run on inv_8 over its whole grid and
on buf_8 at grid and in-between loads against ten and a hundred times finer steps, and failed
measures, zero, negative and tiny steps were tried in ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Finding
     - Severity
     - Resolution
   * - E1
     - The reference run of the step test scaled the trigger too, so at the fastest points it was
       no finer than the run it checked.
     - high
     - The trigger is set from the unscaled step, so the reference refines the same points at a
       tenth of the step.
   * - E2
     - Edges just over ten steps still missed 0.5 % or 0.2 ps (inv_8 rise at 282.3 ps and
       6.37 fF, 0.59 %; six buf_8 points between its grid loads).
     - medium
     - The trigger is twenty steps, and the middle-point test also checks the third slew from the
       end at the third load of every sample cell.
   * - E3
     - A glitch could give a tiny finer step over the whole stop time, and a zero slew an aborted
       analysis.
     - medium
     - The finer step is never below a fiftieth of the first step, which bounds the run at fifty
       times its first count of steps.
   * - E4
     - The ``if`` on a missing vector is false in ngspice 45 only with a warning, and another
       version might abort or take it as true.
     - medium
     - ``let slewK = 1`` precedes the measures, so the test always reads a defined value.
   * - E5
     - The trigger looks at the output slew only; buf_8 at 18.6 ps shows a 0.1 to 0.2 ps delay offset
       at a 3.1 ps step, inside the bound only because its delays exceed 70 ps.
     - low
     - ``TimeStep.FastestEdgesAgreeWithTenTimesFinerStep`` also checks the smallest slew at the
       largest load of every sample cell, buf_8 among them, and it passes.
   * - E6
     - A bump that crosses only the first slew threshold would make the slew long and escape the
       trigger; none was seen in the four cells.
     - low
     - Open (``idelcalc:plan:last-crossing``).
   * - E7
     - The finer step was not recorded.
     - low
     - Each finer run prints its step (``finer = ...``) into the cached output.

Review of release 1
-------------------

Release 1 was run on paths and points that no project test used, every source file was read, and
bad input was fed to it. The tables held at every unseen point drawn and the calculator matched
OpenSTA on every unseen chain. The cases below failed or were missing. Each is fixed at its cause
with the test named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - ID
     - Failing case
     - Fix
     - Test
   * - V1
     - An sg13g2 chain through xnor2_1 B to Y with A held, at an input slew above 2 ns and followed
       by an inverter, missed ngspice by 15.6 % and 16.3 %: the slew carried out was that of the
       ``when`` group that does not hold (332 ps against 90 ps).
     - The slew leaving a stage is the chosen group's own. OpenSTA 3.1's merge is the ``opensta``
       mode, in which the OpenSTA comparison runs. Nine chain cases drive every conditional or
       non-unate arc in the last slew interval, and every case ends in a receiver.
     - ``TimingStage.ModesOnAConditionalNonUnateArc``, ``TimingChainCases.ModesCarryTheirOwnSlew``,
       ``TimingChainCases.CoverBothKits``; ``make chains`` (``sg13g2_xnor_slow`` +2.33 % and
       +2.85 %). ``sky130_mux_data_slow`` with a rising input stays a listed miss at +14.26 %
       (:doc:`chains`).
   * - V2
     - The output slew was compared as a share of the path delay, which no real case can fail.
     - Slew errors are given against ngspice's slew and are reported, not bounded.
     - ``ChainsCompare.OutputSlewIsReportedNotBounded``
   * - V3
     - The interpolation test used a function that is bilinear on the whole plane.
     - Both interpolators are tested on a curved table off the grid, in the last interval and
       beyond both ends, against the cell that must be chosen.
     - ``Interpolation.RefinementTableChooses…``, ``Interpolation.CalculatorTableChooses…``,
       ``Interpolation.EveryProbeSeparatesItsCellFromTheNeighbours``
   * - V4
     - A time-step miss passed once it was listed, and ``timestep`` was no accuracy check.
     - The step test fails on any miss, and a ``timestep`` row is an accuracy row.
     - ``PendingReasons.TimeStepRowIsAnAccuracyRow``, ``TimeStep.*``
   * - V5
     - Pin capacitance: the largest state was not tested in both orders, a negative value became 0,
       the settle limit had no case past it, and no second figure could catch a factor of 2.
     - A state that is not positive fails the cell, naming the pin, edge and value. The value is
       compared within 2 % with the integral of the small-signal capacitance over a DC sweep of
       the input (sky130 inv_1 A 2.054 fF against 2.056 fF, sg13g2 inv_1 A 3.749 fF against
       3.749 fF).
     - ``PinCapacitance.LargestOverStatesInBothOrders``,
       ``PinCapacitance.RunFailsTheCellOnANegativeStateInBothOrders``,
       ``PinCapacitance.SettleCheckJustInsideAndJustPastItsLimit``,
       ``PinCapacitance.Sky130AgreesWithTheSmallSignalIntegral``,
       ``PinCapacitance.Sg13g2AgreesWithTheSmallSignalIntegral``
   * - V6
     - Refinement had no case with only a second side state or only one edge missing, and the
       ``around`` step, the round limit and the default table were untested. The default group's
       table, which bends where another state becomes the slowest, was never judged.
     - Refinement also judges the delay table of each default group. Its slew table jumps where
       the slowest state changes, which no index value removes, so it is not judged. The
       committed libraries are unchanged by this.
     - ``Refinement.OnlyTheSecondStateMissesInEitherOrder``,
       ``Refinement.OnlyOneEdgeMissesInEitherOrder``,
       ``Refinement.AroundStepSimulatesTheHalvesBesideEachAddedValue``,
       ``Refinement.RoundLimitStopsARefinementThatNeverSettles``,
       ``Refinement.DefaultGroupThatBendsAddsTheMidpointInBothOrders``
   * - V7
     - A slew derate other than 1 never reached the arc sweep in a test.
     - A derate of 0.5 is checked in the rendered ramp and the measured slew.
     - ``SlewDerate.HalfDerateReachesTheArcDeck``
   * - V8
     - Six mutants of ``src/`` survived the unit tests: a reason cut at its last word, an unquoted
       and a short ``index_1``, a relative nested ``.lib``, a doubled tera suffix and an arc failure
       that said "no output" and read past a container's end.
     - Each has a test that fails on the mutant. A written cell is read back through the calculator
       and OpenSTA. A failed point carries ngspice's fault text, and a missing point is named.
     - ``PendingReasons.KeptWholeWithTrailingBlanksCut``, ``WrittenLiberty.*``,
       ``NestedModelLib.ResolvedAgainstTheIncludingFile``, ``SpiceSuffixes.EveryScale``,
       ``FailedPoints.*``
   * - V9
     - The release 1 report took the nearest of several ngspice values as a point's error.
     - A delay is compared with the slowest side state of its point, and a slew over several
       states gets its own column.
     - ``Release1Report`` (``test_same_point_rules``, ``test_range_edges``)
   * - V10
     - Only sky130 had histograms against the kit, and none was drawn.
     - ``make reports`` writes sg13g2 histograms too, each with an SVG plot of the same counts.
     - ``HistogramsReport`` (``test_plot_holds_the_table_counts``)
   * - V11
     - Truth-table levels were accepted at any DC value.
     - An output must settle within 10 % of a rail, or the vector fails with its values.
     - ``TruthLevels.*``
   * - V12
     - A fixed PDK folder was the default when ``PDK_ROOT`` was unset, scratch files went outside
       the project, and ``make fault-nor4_2`` rewrote a committed file.
     - A missing ``PDK_ROOT`` fails, scratch files go under ``build/``, and the fault build
       writes under ``build/`` only.
     - ``KitPaths.MissingPdkRootFailsWithItsName``, ``ExtractScripts``; the sky130 signoff fault
   * - V13
     - The histogram script, the release 1 report, ``extract/check_sizes.py``,
       ``extract/extract.sh``, ``merge`` and the kit reader had untested errors.
     - Each error has a case, and a garbled or missing input fails with its file.
     - ``HistogramsReport``, ``Release1Report``, ``ExtractScripts``, ``KitReader.*``, ``Merge.*``
   * - V14
     - The kit reader ignored a misspelt key, stopped in ``std::stod`` on a supply level such as
       ``1v8`` without naming the file, and took a repeated corner. The merge took a file without a
       cell and two templates of one name that differ.
     - Unknown keys, garbled levels and repeated corners fail with the file and line. The merge
       refuses both and names the files.
     - ``KitReader.UnknownKeysFailAtTheirLine``, ``KitReader.GarbledValuesFailAtTheirLine``,
       ``Merge.FileWithoutCellAndUnequalTemplatesFail``, ``Merge.CellInTwoFilesNamesBoth``

Probe of reliability
--------------------

The characteriser and the calculator were run on damaged caches, killed runs, shared folders and
out-of-range input. The Liberty reader refused every damaged file with its file and line. The
cases below lost or corrupted results or left the user guessing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - ID
     - Failing case
     - Fix
     - Test
   * - P1
     - A failed cell deleted the good Liberty file of an earlier run and the command exited 0.
     - A failed cell writes ``CELL.failed`` and keeps the earlier files, and the command exits 1
       naming every failed cell.
     - ``CharacteriseCommand.FailedCellKeepsTheEarlierFiles``
   * - P2
     - An output folder that cannot be written was found after all the simulation.
     - It is checked before the first deck.
     - ``CharacteriseCommand.UnwritableOutFailsBeforeTheFirstDeck``
   * - P3
     - ``-j 0`` and ``-j -1`` ran one job, and ``--help`` showed no defaults.
     - A count below 1 fails, the default is the number of cores the process may use, and every
       default is shown.
     - ``CharacteriseCommand.JobsBelowOneFail``, ``CharacteriseCommand.HelpShowsTheDefaults``
   * - P4
     - Progress restarted every round without the cell or the time left.
     - One line a deck with the cell, the round, decks and transients done and left and the time
       left from the measured seconds per transient.
     - ``CharacteriseCommand.ProgressLinesPerCellAndRound``, ``Progress.*``
   * - P5
     - A chain beyond the grid was extrapolated without a word (−397 ps for a 20 ns input).
     - Every lookup off the grid and every negative stage delay is marked; values stay as OpenSTA
       computes them.
     - ``TimingGrid.*``
   * - P6
     - A sequential kit cell failed with ``expression "IQ" needs a level for IQ``; an unknown corner
       and a full cell name gave bare errors.
     - The cell is named as sequential with the group that is not timed, the kit's corners are
       listed and the short cell name is suggested.
     - ``TimingSequential.*``, ``KitCorners.UnknownCornerListsTheKitCorners``,
       ``TimingCellNames.FullNameSuggestsTheShortOne``
   * - P7
     - Templates carried placeholder index values and numbers were written three ways.
     - Each template holds the index of its tables, the kit's grid with the values refinement
       added. A template of the kit's grid alone was tried first and made ABC abort on every
       library, because a table's index must match its template in size. Every number is written
       by one function.
     - ``WrittenLiberty.TemplatesCarryTheTableIndex``, ``WrittenLiberty.EveryNumberReadsBackAsWritten``,
       ``MappingSky130``, ``MappingSg13g2``, ``MappingExtracted``
   * - P8
     - A cache entry cut inside its last number was used without a word (a transition of
       3.057e+09 ns), and one cut at half its size failed the cell with a message that blamed
       ngspice.
     - Every entry ends in a trailer with the SHA-256 of its content, checked on every read. A
       damaged entry is reported with its key, moved to ``damaged/`` and simulated again.
     - ``DamagedEntries.CutInsideTheLastNumberIsSimulatedAgain``,
       ``DamagedEntries.CutAtHalfSizeIsSimulatedAgain``, ``CacheEntry.EveryCutOrChangeIsFound``
   * - P9
     - ``kill -TERM`` of ``idelcalc`` left its ngspice children running.
     - Each run is started in a process group of its own. SIGTERM and SIGINT end every group and
       then the command, and whole cache entries stay.
     - ``RunnerSignals.TermEndsEveryRunAndTheCommand``, ``RunnerSignals.IntEndsEveryRunAndTheCommand``,
       ``RunnerSignals.RunThatIgnoresTermIsKilled``
   * - P10
     - Two runs sharing the default ``--run`` folder clashed at once.
     - Each process runs in ``RUN/PID/workerN``. Two runs sharing one run folder and one cache
       write identical files.
     - ``SharedRuns.TwoRunsAtOnceThenDamagedEntries``, ``RunFolders.*``

Review of the 50 ps step
------------------------

CI ran past its 60 minutes on two cores, and most of that time went to arc points whose step was
held at 5 ps or a tenth of a fast ramp through a long settling time. The rule was changed to a first
step of 50 ps with the ramp's tenths as breakpoints, and a finer rerun that stops one slew after the
edge. The change was reviewed against the requirements alone. The reviewer rebuilt both rules and
their ten times finer runs for the four sample cells and some inverters in ngspice 45, and shifted
one device's ``delvto`` by one sigma to stand in for release 2. Over the full 7 by 7 grids of those
arcs, no value of the new rule missed 0.5 % or 0.2 ps against the finer run (0 of 1,764), and
ngspice took 52 s on 18 arcs against 223 s under the old rule.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Finding
     - Severity
     - Resolution
   * - S1
     - The second-order shift of a one-sigma pair is lost in step error at the 50 ps step (sg13g2
       buf_8 A to X fall slew at the sixth slew and load, ±10 mV on XN1: 0.047 ps against 0.242 ps
       with a ten times finer step; sky130 inv_8 rise, ±14.2 mV on X1: slew Δ 19 % high). Tested
       in ngspice.
     - high
     - The sensitivity and Monte Carlo decks of release 2 step ten times finer than the tables,
       which matched the finer run in the review, and their own step test holds Δ and the
       second-order shift to a run ten times finer again (the threshold shift rules of the
       release 2 page).
   * - S2
     - Capacitance decks would take the ten-segment ramp, the 1 ns trigger and the short rerun.
       Reasoned without simulation.
     - medium
     - Not a fault. A capacitance point fills ``pincap_point.sp``, which keeps its two-corner
       ramp, a step of 5 ps or a tenth of the ramp and the full stop time. Every pin capacitance
       of the rewritten libraries equals the earlier one.
   * - S3
     - Where the output edge ends before the input crosses its threshold (delay under about
       −1.5 slews), the short rerun stops before the trigger, and the retries with a longer stop
       time cannot help. The nearest case found had 60 ps to spare (sky130 inv_16 fall, 1.5 ns
       slew, 0.5 fF).
     - low
     - The rerun stops one slew after the output edge or the end of the input ramp, whichever is
       later. A point whose finer run lacks a measure has no value and is retried; the first run's
       measures are cleared when the finer one starts.
   * - S4
     - The step test's points miss where the 50 ps step errs most: the largest slew at a middle
       load (sg13g2 nor3_1 B rise slew 1,090.71 ps against 1,088.84 ps; buf_8 fall delay 681.48 ps
       against 680.11 ps, both inside 0.5 %). Tested in ngspice.
     - low
     - ``TimeStep.MiddlePointAgreesWithTenTimesFinerStep`` also checks the largest slew at the
       middle load of every sample cell.

Review of the sensitivity step
------------------------------

The full run of the sensitivity decks at a tenth of the tables' steps would take about 31
core-hours, so the decks were proposed at 0.3 times those steps (a first step of 15 ps, the ramp in 33
segments, reruns of sharp edges at a sixty-seventh of their slew). The change was reviewed against
the requirements alone. The reviewer ran full grids of sg13g2 buf_8, sg13g2 inv_1 and sky130 inv_8 at
0.3, 0.1 and 0.03 with ``idelcalc sensitivity --points grid --step-scale S``, taking 0.03 as the
reference.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Finding
     - Severity
     - Resolution
   * - T1
     - At 0.3 the summed second-order shift, and so the mean, is lost in step error again: against
       0.03 the mean shift is off by up to 0.168 ps in slew and 0.064 ps in delay (sky130 inv_8),
       with the wrong sign at some points (inv_8 rise slew at the last slew and load: −0.020 ps
       against 0.148 ps). At 0.1 the largest error is 0.036 ps. Measured.
     - high
     - The variation files hold no mean shift tables, and the calculator takes the NLDM delay as
       the mean where a group has none. The mean stays in the per-cell results and the reports,
       which name the step. The tables wait for decks at 0.1 on the pending row
       ``idelcalc:plan:mean-shift``, which ``SensitivitySpice.DeckStepMeanShiftIsAListedMiss``
       holds to the inv_8 point above.
   * - T2
     - The error grows with identical fingers, which all err the same way (inv_8's eight pfets
       each read 0.034 ps at 0.3 against 0.0155 ps at 0.03). Measured.
     - high
     - Part of T1. The step test sums the second-order shifts over the devices.
   * - T3
     - The step test as stated names no tolerance and judges each device alone; at the only
       tolerance of the requirements (5 % or 0.2 ps) it passes even the 50 ps step. A summed mean
       shift at 20 % or 0.04 ps tells 0.3 from 0.1. Measured.
     - high
     - The step test holds the independent sigma of delay and slew at the decks' step to a ten
       times finer step within 1 % or 0.04 ps (a fifth of the unseen-point gate), and must miss at
       the tables' step (sky130 inv_8 fall at the last slew and load: slew sigma 1.396 ps at step 1
       against 1.762 ps). The summed mean shift is held at 20 % or 0.04 ps as a listed miss.
   * - T4
     - A 100-sample Monte Carlo mean has a standard error of σ / 10, above the bias of T1, so
       nothing later would see it. Reasoned.
     - medium
     - Covered by the resolution of T1: no mean is written from these decks.
   * - T5
     - At 0.3 the sigma tables, the 5 % gate and the Monte Carlo sigma are served: delay sigma
       within 0.30 %, slew sigma within 4.3 % where sigma is at least 0.2 ps, the same unseen-point
       verdicts at every step. Measured.
     - low
     - The decks step at 0.3 for every sigma.
   * - T6
     - The cost figures are estimates, and the figure printed as ngspice seconds is ngspice's own
       elapsed time, which moves with the machine's load. Measured.
     - medium
     - The reports call it ngspice's elapsed time. The full run's wall time is given with the
       load it shared the machine with.
   * - T7
     - Figures of the change were measured against the 0.3 run as reference. Measured.
     - medium
     - The figures above and the step test take 0.03 as the reference.
   * - T8
     - The variation file builder, the removal of a left-out cell's file and the report had no
       tests. Read.
     - medium
     - ``test_sensitivity.cc`` and ``test_sensitivity_grid.cc`` test the combination, the picks
       in both orders, the limits, the refinement, the gate-source route, the default group's
       choice of state in both orders and damaged ngspice output.
   * - T9
     - The slew mean shift is never written or reported. Read.
     - medium
     - As T1: no mean shift is written. The results keep both.
   * - T10
     - The default deck size rose from 400 to 1,000 transients without mention. The grouping
       changes no figure (buf_8 at 90 and at 1,000 agree exactly). Measured.
     - low
     - Kept. The release 2 page names the size.
   * - T11
     - ``shift_check.h`` still said the decks step ten times finer, and the report cited the
       device sigma report by file name. Read.
     - low
     - Fixed: one constant, ``release2_step_scale``, sets both, and the report cites the device
       threshold sigma report by title.
   * - T12
     - ngspice prints measures to seven digits, so a 16-device mean carries about 0.01 ps of
       rounding. Measured.
     - low
     - Noted. It lies under the 0.04 ps floor of the step test.

Review of release 2's first landings
------------------------------------

A review ran the project on cases that no project test used: new random table points, unseen chain
edges, an independent Monte Carlo of the written sigma tables with its own decks and seed, a SIGTERM
probe and random mutants of ``src/``. The table points, chains and threshold-only sigma tables held.
The findings below were each fixed at their cause or measured and stated, with no bound eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A patch that doubles the ``delvto`` shift of sky130 p-channel devices (the pfet_hvt then
       reads +18.506 and −18.571 mV at ±10 mV) left ``make shift-check`` passing, because the
       pfet_hvt's row on the pending list excused its 2 % miss against the gate source at any
       reading (finding W1 of the review of the shift-check decision).
     - high
     - Each device kind records ``delvto_dc_ratio``, its measured DC ``delvto`` shift over δ
       (sky130 nfet_01v8 1.01075, pfet_01v8_hvt 0.92690, sg13g2 lv_nmos 1.00000, lv_pmos 1.00440,
       from ``make shift-check JOBS=2`` with ngspice-45 at commit ceb23fe). The shift check fails
       when a ``delvto`` shift lies more than 0.5 % of δ from the ratio times δ, at either sign,
       listed or not, and on a missing or garbled ratio, a kind it does not measure, or another
       ``--current`` or ``--drain``. The pending row excuses only the 2 % agreement with the gate
       source, and the decks keep ``delvto`` unscaled.
     - ``ShiftJudgement.RatioHalfPercentJustInsideAndJustPast``,
       ``ShiftJudgement.RatiosHoldAtTheirOwnDefinition``,
       ``ThresholdShift.GarbledRatioFailsWithFileAndKey``,
       ``ThresholdShift.MissingRatioFailsNamingTheFile``,
       ``ShiftCheckCommand.ARatioMissOrAnUnjudgedKindFails``; the fault ``pfet_double_shift`` of
       ``signoff/sky130_hd.toml``, which ``make shift-check`` catches.
   * - L2
     - The sg13g2 variation tables carry the sigma of ``delvto`` alone, while the kit's mismatch
       model (``mm_ok``) also draws ``w`` (σ 4 nm), ``l`` (σ 2 nm) and ``factuo`` on every instance.
       Read as local variation they under-read buf_8 A rise at the middle of the kit grid by half
       (6.293 ps under the full model against 3.169 ps written, 100 samples) and a21oi_1 and
       nor3_1 by up to 13 %. sky130 draws ``delvto`` alone.
     - high
     - Stated and measured. The kit's model files are read for the parameters each device kind
       draws, and every variation file's comment, both release 2 reports and the release 2 page say
       that the tables carry threshold variation only and name the other draws. ``make
       full-mismatch`` gives the full model's sigma beside the written one for three sg13g2 arcs at
       two points. A written sigma of the full model is not built.
     - ``MismatchDraws.*``, ``MismatchScopeKit.UnreadableOrEmptyFails``,
       ``VariationFile.CommentNamesTheCommandAndTheScope``,
       ``SensitivityGridRun.CommentAndReportSayWhatTheTablesCarry``,
       ``FullMismatchSigma.SampleSigmaByHand``,
       ``FullMismatchRead.MissingOrGarbledMeasureFails``,
       ``FullMismatchSpice.SpreadOnlyWithTheSwitchOn``; the figures in
       ``reports/full_mismatch_sg13g2.md``.
   * - L3
     - The 300-device sample of sg13g2 lv_nmos at W 0.74 um spreads 13.99 mV against the used
       12.57 mV (−10.1 %, 2.7 sampling standard deviations), and the report cannot tell a rare
       seed from a sigma error.
     - medium
     - The sample deck writes the cells' own device line under the kit's mismatch section and so
       draws what the cells draw, scaling with 1/√m and not with ng. The spread belongs to the
       check's seed: 1,200 devices give 13.68 mV at that seed and 12.67 mV (−0.8 %) at a second
       seed. ``make device-sigma`` reports both larger samples beside the check, judging nothing;
       the 15 % check is unchanged.
     - ``DeviceSigma.SampleDrawScalesWithMultiplierNotFingers``,
       ``DeviceSigma.LargerSampleIsReported``, ``DeviceSigma.LargerSampleDecidesNothing``,
       ``DeviceSigma.LargerSampleFaultsFail``; ``reports/device_sigma.md``, section Larger samples.
   * - L4
     - The model-expression evaluator's ``pwr`` and argument counts had no test. ``pwr`` gave
       sign(x)·|x|^y, the rule of ngspice's B sources, and ``**`` took C's ``pow``, while ngspice 45's
       parameter expressions give |x|^y (``pwr(-2,3)`` and ``(-2)**3`` are 8). No kit file feeds a
       negative base.
     - low
     - ``pwr``, ``**`` and ``^`` raise |x|, ``pow`` stays C's ``pow``, a result that is not finite
       fails, and a wrong argument count fails naming the function and both counts.
     - ``ModelExpression.EveryFunctionAgainstItsClosedForm``,
       ``ModelExpression.WrongArgumentCountFailsWithItsCounts``,
       ``ModelExpression.NegativeBaseAsNgspiceParameters``, ``ModelExpression.DrawsAgainstTheirClosedForm``.
   * - L5
     - The release 2 report's gate-source column could show the ``delvto`` sigma unnoticed, and no
       test read the report.
     - medium
     - Made-up edges give the two routes different figures, and each column is checked against
       its own route in both edge orders.
     - ``Release2Report.EveryArcColumnFromItsOwnRoute``.
   * - L6
     - With fewer than six arcs the report's table of extremes listed one arc as both largest and
       smallest, and an off-by-one in its index from the end read past the list.
     - low
     - Each arc is listed once, the larger half (up to three) as largest and the rest (up to three)
       as smallest.
     - ``Release2Report.ExtremesOfOneTwoThreeAndSevenArcsInBothOrders`` (one to four and seven
       arcs, both orders).
   * - L7
     - The ordering of the minimiser's implicants (the key of its sets in ``characterise/logic``)
       could lose its strictness unnoticed, because the minimised function does not change.
     - low
     - The implicant is declared in ``logic.h`` and tested as a strict ordering.
     - ``Logic.ImplicantOrderIsStrict`` (equal keys false both ways, unequal keys true one way, a
       set holding each term once).
   * - L8
     - The README said that the variation files carry the mean shift and that ``make shift-check``
       fails on the sky130 pfet_hvt, neither of which holds.
     - low
     - The README says what the files carry and when the shift check fails.
     - Read.
   * - L9
     - After ``make lib`` on a clean clone, Python's ``__pycache__`` folders under ``reports/`` and
       ``synth/`` stood untracked.
     - low
     - ``.gitignore`` holds ``__pycache__/``.
     - Read.

Findings after release 2's first landings
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Each variation file was a Liberty library of ocv tables alone, read with warnings by OpenSTA.
     - medium
     - The files are TOML, joined by the merge.
     - ``liberty_files_read_clean`` rows, ``VariationFile.*``, ``VariationMerge.*``.
   * - M2
     - The manual called the path sigma exact and implied that slew sigma interpolates anywhere.
     - low
     - The manual says the path sigma reads low and the slew sigma fails in the two slowest
       input-slew intervals.
     - Read.
