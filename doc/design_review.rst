Design review findings
======================

This table holds each finding of the design review of the omleak plan, with its failing case, its severity, the fix in omleak or the reason for none, and the test or run that covers it. Tests are GoogleTest cases run by ``ctest`` (``Suite.Case``). Runs are stages of ``tests/run.sh``, which CI calls.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 45

   * - id
     - failing case
     - fix in omleak
     - test or run that covers it
   * - R1
     - Refinement triggered by leave-one-out error. On kit ``nand2_1`` at tt leave-one-out read 33% to 67% where the true error at unseen temperatures was at most 3.3%, so every state would refine and hit the cap.
     - No leave-one-out anywhere. The deck solves the midpoints between samples in the same session, and each state's worst midpoint miss is reported as a ratio to its bound. A state that misses by more than its bound leaves its cell out of the section's corners. Turning a midpoint that misses by more than half the bound into a sample is not built yet and stands on ``signoff/pending`` (``brief:refinement``).
     - ``Midpoint.JustPastTheBoundMisses``, ``Midpoint.JustInsideTheBoundPasses``, ``Midpoint.HalfTheBoundIsReportedAsSuch``, ``Midpoint.WorstIsFoundInEitherOrder``. The characterise stage writes the worst midpoint miss per state to ``build/report/characterise.md``.
   * - R2
     - Listed corners that are also sample points escape the held-out gate (``ss_n40C_1v28`` and ``ss_n40C_1v76`` lie on the ss sample edges).
     - The planner fails when any sample equals a listed corner. Verify compares every written value and counts a corner that is a sample point as a miss.
     - ``PlanSamples.FailsWhenACornerLandsOnASample``, ``CheckHeldOut.CornerOnASampleThrows``, ``CheckHeldOut.CornerJustOffASamplePasses``, ``VerifyGrid.SamplePointIsNotHeldOut``. The verify stage reports the grid position of every corner.
   * - R3
     - A relative ``gmin`` rule (0.1% for a tenfold decrease) lies below ngspice's resolution and never settles.
     - The rule is absolute: no state moves by more than 0.1 fW over the next two decades. One gmin serves characterisation, verification and signoff.
     - The floor study stage (``omleak floor --check``), which fails when the study's choice differs from ``config/library.toml``. Its report is ``doc/reports/floor.md``.
   * - R4
     - A locked pending list accepts only its own rows, so a cell left out or a listed miss could not be listed.
     - ``signoff/pending`` narrows the covering rows ``omleak:liberty:*/present``, ``brief:*`` and ``miss:*``.
     - The signoff stage: the ``lock`` check passes with the narrowed list.
   * - R5
     - Sub-ohm resistors in an extracted netlist turn 13.0 fW into 298 pW.
     - Not built in this release, because the netlists of record hold no resistor. Listed as ``brief:extracted-netlists``.
     - None yet.
   * - R6
     - One script per (cell, section) needs 56 model loads and more operating points than a direct run of every listed corner.
     - One control script per section holds every state of every cell as its own instance, so one operating point solves every state. The benchmark against the direct in-session run is not built yet (``brief:benchmark``).
     - The characterise stage prints and reports the model loads and operating points of the run.
   * - R7
     - The extrapolated corner ``tt_150C_1v80`` was predicted 9.5% to 10.2% low by a spline in the review.
     - The corner is predicted, flagged in the library, on each cell, in the report and on standard error, and held to the same bound. omleak's spline continues ln P linearly in 1/T beyond the last knot. The mechanism form for extrapolation is part of the surrogate study (``brief:surrogate-study``).
     - ``SmallLibrary.FlagsOnlyTheExtrapolatedCorner``, ``Extrapolation.FlagsEachLimit``, and the verify stage at ``tt_150C_1v80``.
   * - R8
     - CI on two cores came to 53 to 60 minutes with one script per (cell, section) and fault builds that re-simulate everything.
     - One session per section. The ``swapped_when`` fault refits with ``--collect`` and does not simulate. The ``doubled_length`` fault simulates the tt section alone.
     - ``tests/run.sh`` prints the time of each stage at its end.
   * - R9
     - ABC maps nothing with a library that has no buffer, and a library of an inverter and a NAND2 has only two cell classes.
     - ``buf_1`` is characterised with ``inv_1`` and ``nand2_1``, and a corner is written only when it keeps all three.
     - ``SmallLibrary.MapsWithYosys`` maps the smallest library omleak can write. ``SmallLibraryWithoutBuffer.WritesNoCorner``. The map stage maps a small design with every written library.
   * - R10
     - hh and ll have one corner each, so a fit in VDD is singular.
     - hh and ll take tt's surrogate. One direct point per state in each of their sessions is compared with tt's at the same conditions and must differ by no more than 0.2 fW.
     - ``Identity.JustPastTheResolutionFails``, ``Identity.JustInsideTheResolutionHolds``, ``Identity.WorstStateInEitherOrder``, ``PlanSamples.SingleCorner``, ``PlanSamples.CornersSharingOneVoltage``. The characterise stage reports the hh and ll differences (``build/report/characterise.md``).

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
     - The fit works on the sum of every source of the state.
     - ``SimLog.GoodLogGivesPower``, ``VerifyLog.GoodLogGivesSumOfSourcePowers``.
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
     - The benchmark is to time a sample and scale it. Not built yet (``brief:benchmark``).
     - None yet.
   * - The calibration ratio of ``nand2_1`` at ``tt_025C_1v80`` is 0.69 to 0.95 on three states and 2.06 on the all-low state.
     - minor
     - ``omleak calibrate`` is not built yet (``brief:calibrate``). No value of a shipped table is used anywhere in omleak.
     - None yet.
   * - signoff's own leakage runs use ngspice's default gmin unless the configuration sets it.
     - minor
     - ``signoff/omleak.toml`` sets ``gmin=1e-17`` in ``[spice] options``, the value of the floor study.
     - The signoff stage (``arcs`` leakage items).
