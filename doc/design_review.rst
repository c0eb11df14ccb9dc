Design review findings
======================

This page holds each finding of the design review of the omleak plan, with its failing case, its severity, the fix in omleak or the reason for none, and what covers it. Tests are GoogleTest cases run by ``ctest`` (``Suite.Case``). Stages are those of ``tests/run.sh``, which CI runs through ``.ci/run``. Reports are named by their title and section. Where nothing covers a fix, the row says so.

Findings R13 to R16 concern the extracted views of the kit cells, which are built, for the hd kit cells from their Magic views and for the hdll kit cells from the kit's GDS. The ``hdll_pfet_length`` fault of R14 belongs to the hdll twins, which are built. Findings R18, R19 and R21 concern the model copy that every deck loads, which is built. R20 and R22 concern the own layouts, which are not built yet (``brief:own-layouts``), and have no row here until they are.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 33 32

   * - id
     - failing case
     - severity
     - fix in omleak or reason for none
     - test or run that covers it
   * - R1
     - Refinement triggered by leave-one-out error. On kit ``nand2_1`` at tt leave-one-out read 33% to 67% where the true error at unseen temperatures was at most 3.3%, so every state would refine and hit the cap.
     - high
     - No leave-one-out is used. The session solves check points between the samples, and a check that misses by more than half its bound turns its temperature or voltage into a sample line of the grid, worst first, until a state line has gained ``refine_limit`` samples. The same session then checks the new midpoints. A cell with a state that still misses its bound is left out of every corner that the surrogate serves.
     - ``Refine.JustOverHalfTheBoundAddsALine``, ``Refine.JustUnderHalfTheBoundAddsNothing``, ``Refine.SurrogateMissTriggersAtHalfTheBound``, ``Refine.LimitKeepsTheWorstInEitherOrder``, ``Midpoint.JustPastTheBoundMisses``. In the characterise stage, the characterisation report gives the lines that refinement added to each section (section "Runs") and each state's worst check (section "Worst check per state").
   * - R2
     - Listed corners that are also sample points escape the held-out gate (``ss_n40C_1v28`` and ``ss_n40C_1v76`` lie on the ss sample edges).
     - high
     - The planner fails when any sample equals a listed corner, and refinement moves a new sample line off a listed corner by 0.5 C or 10 mV. Verify compares every written value and counts a corner that is a sample point as a miss.
     - ``PlanSamples.FailsWhenACornerLandsOnASample``, ``CheckHeldOut.CornerOnASampleThrows``, ``Refine.NewLineMovesOffAListedCorner``, ``VerifyGrid.SamplePointIsNotHeldOut``. No test runs verify on a library whose corner is a sample point. ``VerifyRun.LibraryWithoutGridMisses`` runs the same rule on a library whose position is unknown, and that library misses. The verify report of the characterise stage gives the grid position of every compared point (sections "Cells" and "Points").
   * - R3
     - A relative ``gmin`` rule (0.1% for a tenfold decrease) lies below ngspice's resolution and never settles.
     - high
     - The rule is absolute. The chosen gmin is the largest at which no state's power moves by more than 0.1 fW over the next two decades, and a move counts only as far as both sides of the cell move, because ngspice's round-off of a zero-biased bias pin shows on one side alone. The study chooses 1e-18 S, which is ``gmin`` in ``config/library.toml`` and serves characterisation, verification and ``signoff``.
     - The floor study stage (``omleak floor --check``), which fails when the study's choice differs from ``config/library.toml`` or when the configured gmin does not hold. ``Floor.MoveJustPastTheLimitMovesTheChoiceDown``, ``Floor.MoveJustInsideTheLimitHolds``, ``Floor.MoveCountsAsFarAsBothSidesMove``, ``FloorCheck.CheckLadderGivesTheStudysChoice``, ``FloorCheck.ConfiguredGminThatDoesNotHoldIsFoundNowhere``. The report "gmin floor study" gives the largest move at each step and the wander below the choice. Nothing checks that ``signoff/omleak.toml`` sets the same gmin (last minor finding).
   * - R4
     - A locked pending list accepts only its own rows, so a cell left out or a listed miss could not be listed.
     - medium
     - ``signoff/pending`` narrows the covering rows ``omleak:liberty:*/present``, ``brief:*`` and ``miss:*`` of the locked list.
     - The signoff stage, whose ``lock`` check fails on a pending row that the locked list does not cover. The left-out stage fails when a cell or corner that characterise left out has no pending row, and the listed-misses stage fails when the test of a ``miss:`` row passes. No stage fails on an ``omleak:liberty`` row whose cell is no longer left out.
   * - R5
     - Sub-ohm resistors in an extracted netlist turn 13.0 fW into 298 pW.
     - medium
     - Replaced by R16: the DC view shorts every extracted resistor, whatever its value, so no threshold is applied.
     - See R16.
   * - R6
     - One script per (cell, section) needs 56 model loads and more operating points than a direct run of every listed corner.
     - high
     - One ngspice session per part of a section holds every state of the part's cells as its own instance, so each part loads its models once and one operating point solves every state of the part. A part holds at most 300 deck transistors, the cheapest limit of the part-limit sweep at which the nine cells characterise (the method, section "Parts"). An ngspice error while the deck is parsed (for example ``Formula() error.`` with its ``Run Spice anyway? y/n`` prompt) ends the run with the deck, the log line and the netlist file and line, where the session used to wait for an answer.
     - The report "Benchmark" compares omleak with the direct in-session run and gives, per section, the corner count from which the surrogate runs fewer operating points (section "Grid size from which the surrogate wins"). It was made at 247c0d9 on the nine cells and the netlists of record of the three kit cells, and ``omleak bench`` is not a CI stage. In the characterise stage, the characterisation report gives the operating points, wall time, ngspice CPU time and peak memory of each run (section "Runs"). ``SplitParts.WholeCellsInOrder``, ``SplitParts.JustBelowAndAboveABoundary``, ``SplitParts.CellLargerThanTheLimit`` and ``PartsRun.RefineApartAndAlike`` cover the parts, and ``SimSession.UsageOfTheChild`` holds the CPU time and peak memory against ``/proc`` read just before the end. ``SimSession.FormulaErrorEndsTheParse`` parses a cell netlist with ``l=(150000u`` and requires the deck, ``Formula() error.`` and the netlist line in the message. ``SimSession.QuestionEndsTheParse``, ``SimSession.ErrorLineEndsThePass`` and ``SimSession.EndlessParseStopsAtTheLineLimit`` do the same with stand-ins for ngspice that ask, report an error in a pass, or print without end. ``NgspiceErrors.TellsErrorLines`` and ``NgspiceErrors.TracesTheNetlistLine`` cover the reading of the lines.
   * - R7
     - The extrapolated corner ``tt_150C_1v80`` was predicted 9.5% to 10.2% low by a spline in the review.
     - medium
     - The samples span the characterised range (-40 C to 125 C, ``temp_range_c`` in ``[plan]``), widened to the coldest and hottest listed temperature of each section, so tt samples up to 150 C. A prediction outside the characterised range is still flagged as extrapolated in the library, on each cell, in the characterisation report and on standard error, and is held to the same bound. A corner whose VDD lies outside ``[kit] vdd_range_v`` (1.28 V to 1.95 V) is refused with its file and line before anything is simulated. In a run of the tt, hh and ll sections at 2b19a86 with the range widened by configuration, ``omleak_aoi221_1`` at ``tt_150C_1v80`` went from a miss of 9.18%, which had left it out, to 0.02%. The worst ratio of any tt corner became 0.36 of the allowed error (1.79% at ``tt_100C_1v80``), and tt took 108 operating points instead of 92.
     - ``PlanSamples.WidenToTheListedTemperatures``, ``PlanSamples.TypicalCorners``. ``Extrapolation.FlagsEachLimit``. ``SmallLibrary.FlagsOnlyTheExtrapolatedCorner`` finds the library comment and one comment per cell at ``tt_150C_1v80``, none at ``tt_025C_1v80``, and the corner's row in the characterisation report (section "Extrapolated corners"). The characterise stage verifies the staged ``tt_150C_1v80`` before it is published. The ``vdd_above_range``, ``vdd_below_range``, ``vdd_far_above_range`` and range cases of ``CornersLimit.ThrowsAtChangedLine`` and ``CornersConfig.VddAtTheEndsOfTheRange`` cover the supply range. No test reads the warning on standard error.
   * - R8
     - CI on two cores came to 53 to 60 minutes with one script per (cell, section) and fault builds that re-simulate everything.
     - medium
     - One session per section with refinement inside it. The ``swapped_when`` fault refits the tt section with ``--collect`` and simulates only its verify. The ``doubled_length`` fault characterises the tt section alone. It simulates only the part of ``omleak_nand4_1`` and reuses the other parts' tables, and its verify simulates that cell alone and takes the other cells' direct values from the store (``verify tt: 1 cell simulated (omleak_nand4_1), 8 took stored values`` in the signoff stage of the two-core run at fea6899). R17 holds the cuts that followed.
     - ``tests/run.sh`` prints the time of each stage at its end, and the method gives the stage table of a two-core run (section "Test stages and their time"). No stage fails on its time, so a stage over its budget shows only in that printout.
   * - R9
     - ABC maps nothing with a library that has no buffer, and a library of an inverter and a NAND2 has only two cell classes.
     - high
     - ``buf_1`` is characterised with ``inv_1`` and ``nand2_1``, and a corner is published only when it keeps all three.
     - ``SmallLibrary.MapsWithYosys`` maps a small design onto the smallest library omleak can write (the inverter, the buffer and the NAND2). ``SmallLibraryWithoutBuffer.WritesNoCorner`` leaves every corner out whole when the buffer is missing. The map stage maps a small design onto every published library and fails when one maps onto no cell.
   * - R10
     - hh and ll have one corner each, so a fit in VDD is singular.
     - high
     - hh and ll take tt's surrogate. One direct point per state at each of their corners, solved in a session of their own section, is compared with a direct point of tt at the same conditions, and a difference above 0.2 fW (``resolution_fw``) leaves the section's corners out.
     - ``Identity.JustPastTheResolutionFails``, ``Identity.JustInsideTheResolutionHolds``. ``PlanSamples.SingleCorner`` and ``PlanSamples.ZeroSpanWithAStep`` show how the planner spans a section of one corner. In the characterise stage, the characterisation report gives the largest difference of hh and of ll (section "Borrowed surrogates"), and a section left out fails the left-out stage unless it stands in ``signoff/pending``.
   * - R11
     - ``characterise`` renamed each library into ``build/lib`` before verify checked it, so a missed value stayed published and a second run wrote it again.
     - high
     - ``characterise`` writes into ``build/stage``, verifies there, adds every cell that misses to ``build/verify/excluded.tsv`` with its error, rewrites the corner without it (or leaves the corner out when it loses the inverter, the buffer or the NAND2), verifies again and only then moves the files into ``build/lib``. A later run starts from the same list. Publishing leaves ``build/lib`` holding exactly the corners of the current run that passed, so a run with ``--section`` leaves only that section's corners. An interrupt (SIGINT or SIGTERM) ends and reaps every ngspice process and removes half-written files.
     - The planted-miss stage, in which a patched copy writes ``omleak_nand4_1`` 20% high at ``tt_100C_1v80`` and the run must publish every other library and cell, list the cell with its measured error, and leave it out again on a second run. The published stage (``omleak verify --published``) fails on a file changed after verify, on a corner that passed and is not published, and on a corner in ``build/lib`` that no verify pass read (``Published.OneByteChangedAfterVerifyFails``, ``Published.CornerThatPassedMustBePublished``, ``Published.CornerThatNoPassReadFails``). ``PublishStaged.HoldsExactlyThePassedCorners`` and ``PublishStaged.NothingPassed`` remove a corner that the run did not pass. ``Interrupt.AfterTheFirstPass`` sends SIGINT after the first pass and requires exit code 130, no process left in the build folder, no unfinished file in ``build/stage`` or ``build/lib``, and a clean second run. ``Interrupt.TerminatedInThePass`` does the same with SIGTERM inside the pass.
   * - R12
     - Refinement needs the fit while ngspice is open, but the cluster flow fitted only in ``--collect``, after the session had ended.
     - medium
     - Refinement runs inside omleak's own session loop. Each task of the Slurm array runs ``omleak characterise --run-section SECTION-PART``, which simulates, fits and refines one part of a section with ngspice held open on the node and keeps the refined result table. The collect job waits for the whole array (``afterok``) and runs ``--collect``, which refits from those tables, writes, verifies and publishes. It refuses a table whose fingerprint differs from the current inputs of its part, and names the task and log of a table that is missing. A plain ``characterise`` refits a part from its table when the fingerprint holds, so a corner added within its section's listed voltages and sampled temperatures costs only its verify.
     - The slurm stage (``tests/slurm.sh``) starts a one-node cluster, runs the array of the tt and ss sections of ``tests/cases/slurm/small.toml``, and requires every library to equal a local run of the same configuration byte for byte. In the run of ``.ci/run`` at 33b90d2, the ss task refined its section in a second pass on the node. The stage also requires a submission without a controller to fail naming ``sbatch``, and an array with a broken section to leave its collect job unstarted and publish nothing. ``Slurm.ScriptsOfTheSmallLibrary``, ``Slurm.CollectNamesTheTaskThatLeftNoTable``, ``Slurm.FingerprintFollowsTheInputsNotTheirPlace`` (a comment or a corner inside the range keeps every fingerprint, a changed netlist changes its own part's only, and a widening corner, gmin or the plan change every part's), ``SmallLibrary.CollectRepeatsTheLibraries``, ``SmallLibrary.CollectRefusesTablesOfOtherInputs``, ``SmallLibrary.AddedCornerReusesTheTables``.
   * - R13
     - Verify simulated the netlist of record while the library was written from the extracted view. Kit ``nand2_1`` ``!A&!B`` at tt, 25 C, 1.8 V is 17.6 fW extracted and 58.6 fW in the netlist of record, so the NAND2 would miss at every corner.
     - high
     - A cell with a layout names its DC view in ``config/library.toml`` (``extracted``). Characterise includes that file, verify's own reader includes the same file as ``omleak extract`` wrote it and never merges it again, and ``signoff/omleak.toml`` points each kit cell's ``netlist`` at it. Verify stops when the file is missing.
     - ``VerifyRun.ReadsTheExtractedViewOfTheConfiguration`` (the deck includes the named file and not the kit's subckt, the kit inverter's values miss against it, and a missing view stops verify). The characterise stage verifies every written value of the extracted kit cells at all 28 corners, and the verify committed samples stage holds the committed sample, written from the extracted views, against the same files.
   * - R14
     - netgen printed "Circuits match uniquely. Property errors were found." and exited 0 for a pfet at L 0.18 µm against 0.15 µm, so a wrong length would pass the match.
     - high
     - ``omleak extract`` reads netgen's report and takes only "Circuits match uniquely." with no property error and no error line as a match. Anything else leaves the cell without an extracted view, deletes an old one, and stops the run with netgen's lines and the report's name. A missing, empty or cut-short report fails.
     - ``ExtractReport.PropertyErrorsAreNoMatch`` and ``ExtractReport.MissingDeviceIsNoMatch`` on reports that the project's runs of netgen wrote, ``ExtractReport.EmptyOrCutShortIsRefused``, ``ExtractCli.PropertyErrorsAreRefused`` (a netlist of record with 0.18 µm devices against the kit's ``nand2_1`` layout), ``ExtractCli.LayoutDoesNotMatchTheRecord`` (one device removed), ``ExtractCli.HdllPfetOfAnotherLengthIsRefused`` (the hdll kit cells from the GDS against a netlist of record with the pfets at L 0.15 µm). The ``hdll_pfet_length`` fault of ``signoff/omleak_hdll.toml`` makes the CDL conversion write the hdll pfets at L 0.15 µm, and ``omleak extract`` stops naming ``sky130_fd_sc_hdll__inv_1`` ("netgen finds property errors in the layout's devices against").
   * - R15
     - The extracted ``nand2_1`` ``!A&!B`` at ss, -40 C reads -0.02 to 0.09 fW, so ln P is undefined for some samples and the NAND2, then every ss corner, would be dropped.
     - high
     - A state line with any sample below ten times the resolution (2 fW) is fitted on ln(P + P0), P0 the resolution of 0.2 fW. A prediction below zero is written as zero, and the characterisation report lists every written value below 2 fW. The method says that the bounds' justification holds for the netlists of record only, and gives the extracted views' smallest states at ``ss_n40C_1v28``. States below the floor carry no input share in the characterisation report.
     - ``FloorFit.NegativeReadingsAreFittedOnTheShiftedLogarithm``, ``FloorFit.TenTimesTheResolutionSetsTheFloor``, ``FloorFit.ReadingBelowMinusTheResolutionThrows``, ``InputShares.StatesAtTheFloorCarryNoShare``. The characterise stage writes and verifies the extracted cells at ``ss_n40C_1v28`` (``build/report/characterise.md``, section "States at the floor"). In the signoff stage of the two-core run at 7a802d9, signoff's own leakage comparison fails on 16 such values, because it holds leakage to a factor of 1.35 with no absolute floor. They stand on ``signoff/pending`` as ``tool:`` rows, and verify's absolute bound is the check that stands in.
   * - R16
     - A merge threshold chosen by scanning upward found nothing to merge below 0.49 Ω and kept every resistor, leaving a Kirchhoff residual of 0.86 fA on a 9.8 fA state.
     - high
     - The DC view shorts every extracted resistor, whatever its value, and keeps the capacitors. Every operating point checks Kirchhoff's current law on every state: the sum of its source currents times VDD must be at most the resolution for each transistor of the cell. The limit per transistor was chosen from the result tables, where the netlists of record reach at most 0.083 fW per transistor (the method, section "Operating point checks").
     - ``ExtractMerge.LargeResistorsAreShortedToo`` (every resistor of 10 kΩ and above is shorted too), ``ExtractMerge.KitNand2View``, ``ExtractMerge.ResistorJoiningTwoPortsFails``, ``SimLog.KirchhoffLimitPerTransistor`` (just within and just past the limit in both senses, and a cell of more transistors), ``SimLog.CellWithoutTransistorsThrows``. The ``unmerged_resistors`` fault of ``signoff/omleak.toml`` keeps every resistor, and characterise stops with "breaks Kirchhoff's current law".
   * - R17
     - Every part is its own ngspice process with a model load of about 7 s, and the hdll twins and extracted views double each section's transistors. Three parses per section (characterise, verify and the ``swapped_when`` verify) add about 9 minutes on two cores to a suite that took 54 to 58 minutes.
     - high
     - The method keeps a time budget per stage, taken from a two-core run, that sums to 50 minutes with the twins and the extracted views. No stage repeats another's simulation to prove the same thing. The verify deck saves only the vectors that it prints (the method's section "Verification" gives the timing and the run that made it). The second verify of the published libraries became a byte comparison with the files that characterise's verify passes read (``omleak verify --published``), and the ``swapped_when`` fault ends with characterise's own verify. Fault builds and the planted miss compile only what their patch touches, through the ccache of the main build (``tests/fault_build.sh``). The planted miss refits copied result tables. The Slurm stage runs a small library of its own, compared byte for byte with a local run of it. The floor check solves only the gmin steps that its rule needs. The unit tests are one runner at -O0 with a precompiled header, and the small library of the unit tests is characterised once per ``ctest`` run. Every deck loads the model copy cut to its sizes (R21), and verify takes the stored direct values of the cells whose deck inputs are unchanged, so a fault build or the planted miss simulates in its verify only the cells that its patch touches.
     - The stage table of the two-core run in the method (section "Test stages and their time"). The planted-miss stage fails unless its fault build compiled exactly the patched source again and the patched value then left the cell out. Nothing checks what the fault builds of ``signoff`` compile again. ``Published.OneByteChangedAfterVerifyFails``, ``Published.LastPassDecidesInEitherOrder``, ``Published.CornerThatPassedMustBePublished``, ``Published.MissingOrGarbledRecordFails``, ``FloorCheck.SolvesDownToTwoDecadesBelowTheConfiguredGmin``, ``FloorCheck.ConfiguredGminThatDoesNotHoldIsFoundNowhere``, ``VerifyDeck.FillsTemplate`` (every printed vector is saved, and nothing else), ``VerifyStore.SecondRunTakesEveryValueFromTheStore``, ``VerifyStore.ChangedNetlistSimulatesThatCellOnly``, ``VerifyStore.OtherCornerIsSimulated``, ``VerifyStore.WrongStoredValueIsCompared``, ``VerifyStore.GarbledStoreLineFails``, ``VerifyStore.StoredPowerNotFiniteFails``.
   * - R18
     - A planted fault that dropped the last continuation line of each kept card could never fail. On all 144 cards of the three 1.8 V devices that line sets only ``lodk2``, ``steta0`` and ``lodeta0`` to BSIM4 defaults, which act only through stress that the instances turn off.
     - high
     - The ``pruned_card_line`` fault leaves out the line of every kept card that sets ``vth0``. Every copy is also held line for line against the shipped device file as it is written, and a kept card with any changed, missing or added line stops the command, naming the card and the shipped line.
     - The ``pruned_card_line`` fault of ``signoff/omleak.toml``, caught by ``omleak bins`` ("values differ from the shipped models"). In the signoff stage of the two-core run of ``.ci/run`` at 055558f, the patched copy made 144 of the 192 values of tt differ, the first naming ``sky130_fd_pr__nfet_01v8 L 0.15 W 0.42 nf 1``. ``ModelCardCheck.EqualCopyPasses``, ``ModelCardCheck.DroppedVth0LineNamesCardAndLine``, ``ModelCardCheck.ChangedPlainLineIsNamed``, ``ModelCardCheck.ExtraLineAtTheEndIsReported``, ``ModelCardCheck.LeavingOutWholeCardsPasses``.
   * - R19
     - A copy written once per section and configuration held no card for the 0.30 µm nfet of the ``doubled_length`` patch, so ``omleak verify`` alone stopped with "could not find a valid modelname" and the fault entry failed on a crash.
     - high
     - The copy is keyed by the set of (device, L, W, nf) of the deck, read from the subcircuits that the deck instantiates after ``extract``. Every command that writes a deck works the set out again for that deck, ``verify`` alone included. A size that no card holds stops the run with the cell, device and size.
     - ``ModelCli.VerifyOfAResizedCellWritesASecondCopy`` (``omleak verify`` alone on a resized cell writes a second copy and reaches its comparison), ``ModelCut.OtherSizesWriteAnotherCopy``, ``ModelCut.SameSizesInAnotherOrderShareOneFolder``, ``ModelCut.SizeOutsideEveryCardThrowsNamingCellDeviceAndSize``, ``ModelCardHolds.SizesJustInsideEveryEdgeHold``, ``ModelCardHolds.SizesJustOutsideEveryEdgeMiss``, ``ModelSizes.WalksIncludedSubcircuitsTwoDeep``. The ``doubled_length`` and ``doubled_length_sample`` faults of ``signoff/omleak.toml`` run with the copy.
   * - R21
     - An identity stage that solved every state with the shipped files in all seven sections would parse about 3150 deck transistors seven times, about 760 s of CPU, though every section includes the same device file and the bins depend on size alone.
     - medium
     - One cut device file serves every section. ``omleak bins`` solves one transistor of each (device, L, W, nf) of the library, off and on, at the coldest and the hottest listed temperature of each section with a surrogate of its own, with the shipped ``.lib`` and with the copy, and requires the same printed values. Each section of the copy has a ``.lib`` file of its own, because ngspice reads the included files of every section of a library file.
     - The model bins stage of ``tests/run.sh`` (``omleak bins``), whose time the method gives (section "Test stages and their time"). ``ModelKit.CopyPrintsTheSameCurrentsAsTheShippedModels`` compares one nfet and one pfet at two temperatures in a unit test. ``ModelCut.SectionLibsRepeatTheShippedEntriesWithAbsoluteIncludes``.

   * - R28
     - Added ``ss_110C_1v70``: extracted ``inv_1`` ``A`` missed 6.4%, unchecked between ss samples.
     - high
     - Temperature checks on every sample voltage (``lines``). Verify holds range points, leaving a missing cell out of the section.
     - Stage "added corner", ``planted_range_miss``, ``RangePoints.*``.
   * - R29
     - Added ``tt_025C_1v28`` moved tt's samples; ``omleak_aoi221_1`` missed 5.45% between the lowest two (stage "low corner" at 9be6e4c), leaving every tt corner.
     - high
     - ``lines`` checks along VDD at every sample temperature too.
     - Stage "low corner", ``CheckPoints.LinesPatternChecksEverySampleLine``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix in omleak or reason for none
     - test or run that covers it
   * - A single terminal carries a current that is noise around zero and can be negative.
     - minor
     - A bias pin whose current changes sign over a state's samples is taken as ngspice's round-off. The fit then reads the state's total on the other side of the cell, and the split form fits the bias-pin parts and the channel apart. Verify compares with the sum of every source as defined.
     - ``SideChoice.NoisePinOnEitherSide``, ``SideChoice.SubtractsTheSmallerBiasInEitherOrder``, ``SimLog.GoodLogGivesPower``, ``VerifyLog.GoodLogGivesSumOfSourcePowers``.
   * - The kit ships ``ccsnoise`` files beside two plain corners.
     - minor
     - The header reader opens the exact file name of the corner.
     - ``LibertyHeader.ExactFileBesideCcsnoise``.
   * - The resolution behind the absolute bounds is about 0.2 fW, not 0.05 fW.
     - minor
     - ``resolution_fw`` in ``config/library.toml`` holds 0.2 fW as the resolution of the hh and ll comparison. The floor study reports ngspice's wander at the chosen gmin per class. The wander of the defined total of ``omleak_aoi221_1`` is larger than 0.2 fW and than the single-stage absolute bound of 0.5 fW, as the method sets out (section "Bounds").
     - ``Identity.JustPastTheResolutionFails`` and ``Identity.JustInsideTheResolutionHolds`` hold the comparison to ``resolution_fw``. The floor study stage writes the wander per class (report "gmin floor study", section "Classes at the chosen gmin") and gates nothing on it.
   * - One ngspice process per (state, corner) would take about 4.9 CPU-hours.
     - minor
     - ``omleak bench`` times one ngspice process each for a fixed sample of (state, corner) pairs and scales the mean to every pair.
     - The report "Benchmark", made at 247c0d9 on the nine cells and the netlists of record of the three kit cells with 6 of 2800 pairs timed, scales them to 1510 s of ngspice CPU time, because each process loads the model copy cut to its deck. With the shipped models it scaled 6 of 2576 pairs to 27719 s at 54927cc. ``omleak bench`` is not a CI stage.
   * - The calibration ratio of ``nand2_1`` at ``tt_025C_1v80`` is 0.69 to 0.95 on three states and 2.06 on the all-low state.
     - minor
     - ``omleak calibrate`` gives the ratio of every written state of the kit cells to the kit's shipped value, and tests explanations of the difference with runs of single transistors. No bound is set on the ratios. The characterisation reads the kit's Liberty only up to its first cell, and the calibrate code is not linked into it, so no shipped value reaches a written library or a fit.
     - ``CalibrateHand.RatioOfTheOutputLowStateOfNand2`` works two ratios of ``nand2_1`` by hand, and ``LibertyHeader.StopsAtFirstCell`` covers the header reader. The calibrate stage makes the report from the published libraries and gates nothing on the ratios. The report "Calibration against the kit's shipped tables", made at 5ca2999 from the extracted views of the kit cells, gives the ratios (section "Ratios per state and corner") and the single-transistor explanations (section "Single devices").
   * - signoff's own leakage runs use ngspice's default gmin unless the configuration sets it.
     - minor
     - ``signoff/omleak.toml`` sets ``gmin=1e-18`` in ``[spice] options``, the gmin of ``config/library.toml``.
     - The signoff stage, whose ``arcs`` check compares three leakage states per cell with its own runs at that gmin, within a factor of 1.35. Nothing checks that the two files give the same gmin.
