Design review findings
======================

This page holds each finding of the design review of the omleak plan, with its failing case, its severity, the fix in omleak or the reason for none, and the test or run that covers it. Tests are GoogleTest cases run by ``ctest`` (``Suite.Case``). Runs are stages of ``tests/run.sh``, which CI calls.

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
     - No leave-one-out anywhere. The session solves check points between samples, and a check that misses by more than half the bound turns its temperature or voltage into a sample line, worst first, up to ``refine_limit`` samples added to a state line. The same session then checks the new midpoints. A state that still misses by more than its bound leaves its cell out of the section's corners.
     - ``Refine.JustOverHalfTheBoundAddsALine``, ``Refine.JustUnderHalfTheBoundAddsNothing``, ``Refine.SurrogateMissTriggersAtHalfTheBound``, ``Refine.LimitKeepsTheWorstInEitherOrder``, ``Midpoint.JustPastTheBoundMisses``. The characterise stage reports each state's worst check and the lines that refinement added (``build/report/characterise.md``).
   * - R2
     - Listed corners that are also sample points escape the held-out gate (``ss_n40C_1v28`` and ``ss_n40C_1v76`` lie on the ss sample edges).
     - high
     - The planner fails when any sample equals a listed corner, and refinement moves a new sample line off a listed corner. Verify compares every written value and counts a corner that is a sample point as a miss.
     - ``PlanSamples.FailsWhenACornerLandsOnASample``, ``CheckHeldOut.CornerOnASampleThrows``, ``Refine.NewLineMovesOffAListedCorner``, ``VerifyGrid.SamplePointIsNotHeldOut``. The verify inside the characterise stage reports the grid position of every corner (``build/verify/report.md``).
   * - R3
     - A relative ``gmin`` rule (0.1% for a tenfold decrease) lies below ngspice's resolution and never settles.
     - high
     - The rule is absolute: no state moves by more than 0.1 fW over the next two decades. One gmin serves characterisation, verification and signoff. With every section built the study chooses 1e-19 S.
     - The floor study stage (``omleak floor --check``), which fails when the study's choice differs from ``config/library.toml``. Its report is ``doc/reports/floor.md``.
   * - R4
     - A locked pending list accepts only its own rows, so a cell left out or a listed miss could not be listed.
     - medium
     - ``signoff/pending`` narrows the covering rows ``omleak:liberty:*/present``, ``brief:*`` and ``miss:*``.
     - The signoff stage: the ``lock`` check passes with the narrowed list. The left-out stage fails when a cell or corner that characterise left out has no pending row.
   * - R5
     - Sub-ohm resistors in an extracted netlist turn 13.0 fW into 298 pW.
     - medium
     - Not built in this release, because the netlists of record hold no resistor. Listed as ``brief:extracted-netlists``.
     - None yet.
   * - R6
     - One script per (cell, section) needs 56 model loads and more operating points than a direct run of every listed corner.
     - high
     - One ngspice session per section holds every state of every cell as its own instance, so one operating point solves every state. ``omleak bench`` measures omleak against the direct in-session run and gives the corner count per section from which the surrogate runs fewer operating points.
     - ``doc/reports/benchmark.md``, written by ``omleak bench``. The characterise stage reports the model loads and operating points of its run.
   * - R7
     - The extrapolated corner ``tt_150C_1v80`` was predicted 9.5% to 10.2% low by a spline in the review.
     - medium
     - The corner is predicted, flagged in the library, on each cell, in the report and on standard error, and held to the same bound before it is published. The split form reads the bias-pin parts and the channel apart, which the surrogate study shows extrapolates to 150 C several times better than one spline of the total.
     - ``SmallLibrary.FlagsOnlyTheExtrapolatedCorner``, ``Extrapolation.FlagsEachLimit``, the verify of the staged ``tt_150C_1v80`` in the characterise stage, and ``doc/reports/surrogate.md``.
   * - R8
     - CI on two cores came to 53 to 60 minutes with one script per (cell, section) and fault builds that re-simulate everything.
     - medium
     - One session per section with refinement inside it. The ``swapped_when`` fault refits with ``--collect`` and simulates only the verify of the tt section. The ``doubled_length`` fault simulates the tt section alone. R17 holds the cuts that followed.
     - ``tests/run.sh`` prints the time of each stage at its end, and the method gives the stage table of a two-core run.
   * - R9
     - ABC maps nothing with a library that has no buffer, and a library of an inverter and a NAND2 has only two cell classes.
     - high
     - ``buf_1`` is characterised with ``inv_1`` and ``nand2_1``, and a corner is published only when it keeps all three.
     - ``SmallLibrary.MapsWithYosys`` maps the smallest library omleak can write. ``SmallLibraryWithoutBuffer.WritesNoCorner``. The map stage maps a small design with every published library.
   * - R10
     - hh and ll have one corner each, so a fit in VDD is singular.
     - high
     - hh and ll take tt's surrogate. One direct point per state in each of their sessions is compared with tt's at the same conditions and must differ by no more than 0.2 fW.
     - ``Identity.JustPastTheResolutionFails``, ``Identity.JustInsideTheResolutionHolds``, ``PlanSamples.SingleCorner``, ``PlanSamples.ZeroSpanWithAStep``. The characterise stage reports the hh and ll differences.
   * - R11
     - ``characterise`` renamed each library into ``build/lib`` before verify checked it, so a missed value stayed published and a second run wrote it again.
     - high
     - ``characterise`` writes into ``build/stage``, verifies there, adds every cell that misses to ``build/verify/excluded.tsv`` with its error, rewrites the corner without it (or leaves the corner out when it loses the inverter, the buffer or the NAND2), verifies again and only then moves the files into ``build/lib``. A later run starts from the same list.
     - The planted-miss stage of ``tests/run.sh``: a patched copy writes ``omleak_nand4_1`` 20% high at ``tt_100C_1v80``, and the run must publish every other library and cell, list the cell with its measured error, and leave it out again on a second run.
   * - R12
     - Refinement needs the fit while ngspice is open, but the cluster flow fitted only in ``--collect``, after the session had ended.
     - medium
     - Refinement runs inside omleak's own session loop, and ``--collect`` only refits from the refined result tables. The Slurm array, whose tasks must run that loop on their node, is not built yet (``brief:slurm``, which states the rule).
     - ``SmallLibrary.CollectRepeatsTheLibraries`` shows that ``--collect`` rewrites the libraries of a session run byte for byte.
   * - R17
     - Every part is its own ngspice process with a model load of about 7 s, and the hdll twins and extracted views double each section's transistors. Three parses per section (characterise, verify and the ``swapped_when`` verify) add about 9 minutes on two cores to a suite that took 54 to 58 minutes.
     - high
     - The method keeps a time budget per stage, taken from a two-core run, that sums to 50 minutes with the twins and the extracted views. No stage repeats another's simulation to prove the same thing. The verify deck saves only the vectors that it prints (the method's section "Verification" gives the timing and the run that made it). The second verify of the published libraries became a byte comparison with the files that characterise's verify passes read (``omleak verify --published``), and the ``swapped_when`` fault ends with characterise's own verify. Fault builds and the planted miss compile only what their patch touches, through the ccache of the main build (``tests/fault_build.sh``). The planted miss refits copied result tables. The Slurm stage runs a small library of its own, compared byte for byte with a local run of it. The floor check solves only the gmin steps that its rule needs. The unit tests are one runner at -O0 with a precompiled header, and the small library of the unit tests is characterised once per ``ctest`` run.
     - The stage table of the two-core run in the method. The planted-miss stage fails unless its fault build compiled exactly the patched source again and the patched value then left the cell out. ``Published.OneByteChangedAfterVerifyFails``, ``Published.LastPassDecidesInEitherOrder``, ``Published.CornerThatPassedMustBePublished``, ``Published.MissingOrGarbledRecordFails``, ``FloorCheck.SolvesDownToTwoDecadesBelowTheConfiguredGmin``, ``FloorCheck.ConfiguredGminThatDoesNotHoldIsFoundNowhere``, ``VerifyDeck.FillsTemplate`` (every printed vector is saved, and nothing else).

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
     - A bias pin whose current changes sign over a state's samples is taken as ngspice's round-off. The fit reads the total on the other side of the cell, and the split form fits the bias-pin parts and the channel apart. Verify compares with the sum of every source as defined.
     - ``SideChoice.NoisePinOnEitherSide``, ``SideChoice.SubtractsTheSmallerBiasInEitherOrder``, ``SimLog.GoodLogGivesPower``, ``VerifyLog.GoodLogGivesSumOfSourcePowers``.
   * - The kit ships ``ccsnoise`` files beside two plain corners.
     - minor
     - The header reader opens the exact file name of the corner.
     - ``LibertyHeader.ExactFileBesideCcsnoise``.
   * - The resolution behind the absolute bounds is about 0.2 fW, not 0.05 fW.
     - minor
     - ``config/library.toml`` holds 0.2 fW as the resolution of the hh and ll comparison. The floor study measures the wander at the chosen gmin.
     - The floor study stage.
   * - One ngspice process per (state, corner) would take about 4.9 CPU-hours.
     - minor
     - ``omleak bench`` times a fixed sample of (state, corner) pairs and scales it.
     - ``doc/reports/benchmark.md``.
   * - The calibration ratio of ``nand2_1`` at ``tt_025C_1v80`` is 0.69 to 0.95 on three states and 2.06 on the all-low state.
     - minor
     - ``omleak calibrate`` is not built yet (``brief:calibrate``). No value of a shipped table is used anywhere in omleak.
     - None yet.
   * - signoff's own leakage runs use ngspice's default gmin unless the configuration sets it.
     - minor
     - ``signoff/omleak.toml`` sets ``gmin=1e-19`` in ``[spice] options``, the value of the floor study.
     - The signoff stage (``arcs`` leakage items).
