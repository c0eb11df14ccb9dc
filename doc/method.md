# Method

omleak writes the DC leakage of every input state of a cell as one Liberty `leakage_power` group. It never runs one simulation per state and corner. Instead it splits the cells of a model section into parts of a few hundred transistors, loads the models once per part, solves every state of the part's cells at a set of sample points in that one session, fits a surrogate per state, checks it at points between the samples and refines it in the same session, and predicts every listed corner from it. Before a library is published, every written value is checked against a direct ngspice run at the corner itself, which no sample ever equals.

## Leakage definition

The leakage power of a state is the DC power that all sources deliver into the cell. Inputs sit at 0 V or VDD, outputs are open, and the value comes from an ngspice operating point (`op`). Every terminal of the instance (`VPWR`, `VPB`, `VGND`, `VNB` and each input) is fed through its own zero-volt source, from the supply node `sup` or from ground, so the power of a state is

    P = V(sup) * (sum of the currents of the state's sources fed from sup)

Sources fed from ground add nothing to the sum, but their currents are still read and must be finite. Input drivers are counted because a transmission-gate cell draws part of its leakage through them. Verify compares every written value with this sum.

In `omleak_mux2t_1` the input drivers carry a large share. With both data inputs high and the select low (`A0&A1&!S`), the driver of `A1` feeds the leakage of the off transmission gate and the pfet junctions behind it, and the inputs deliver 49.9% of the state's power at 25 C and 1.8 V (the direct identity point of tt in the characterise stage of `tests/run.sh`, `build/report/characterise.md`). The characterisation report gives the share of every state of every cell whose inputs deliver more than 0.1% of a state's power (section "Input drivers"). The unit test `SimNgspice.MuxMatchesASecondDeckOfSourcePowers` solves the mux's eight states once more in a deck of its own (`tests/cases/sim/mux2t_source_powers.sp`), with every terminal on its own source at its rail, sums the power that ngspice reports for each source (`@v[p]`), and requires each state to agree with the characterisation's sum within 0.5%. Because the largest input share there is far above that, a dropped or doubled input share fails the test.

### Reading the total for the fit

ngspice resolves the current of a bias pin whose junctions all sit at zero bias (`VPB` of a state whose output is high, `VNB` of one whose output is low) only to its floating-point round-off. The readings come in multiples of about 1.4e-17 A and change sign from point to point. The surrogate study measured up to 0.88 fW of it in the defined total, at 1.9 V (`omleak study` at b85f980, doc/reports/surrogate.md, first table). The same power can be read on either side of the cell, because by Kirchhoff's current law what `VPWR`, `VPB` and the high inputs deliver leaves through `VGND`, `VNB` and the low inputs. The fit therefore takes each state's total on the side whose bias pin carries a real current. A bias pin counts as round-off when its current changes sign over the state's samples. The check points are read the same way, so that refinement judges the surrogate and not the round-off.

The device models are the kit's combined models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), one `.lib` entry per model section. Every deck loads them through a copy that holds only the model cards its transistor sizes use (section "Model bins"), and every card it holds is the kit's card as shipped. Kit cells are read from the kit's SPICE netlists at run time. Own cells are plain sky130_fd_pr netlists in `cells/`, in the kit's port order.

## Operating point checks

omleak runs ngspice in pipe mode (`ngspice -p`), one process per part of a model section (section "Parts"), and keeps it open while it fits and refines, so that each part loads its models once. It sends the points of a pass, reads the log up to the pass's end marker, and prints the points done at every tenth of the pass on standard error. Each point sets the temperature and VDD, runs `destroy all` and `op`, and echoes its point number and `$curplot` before it prints the vectors. The deck saves only the vectors that omleak reads, and each point prints them with one `print all`, because printing the named vectors took about 1 s a point on the 92-state tt deck, in a one-off timing that is not part of the tests. A run fails when any point

- has no point marker, or markers out of order,
- has a plot other than a fresh `op` plot, or ngspice reports an error, a failed DC solution or a fallback to a transient operating point,
- misses a vector, repeats one, or prints one that is not a finite number,
- has `v(sup)` away from the point's VDD or a temperature other than the point's,
- has an output outside 10% of VDD of the rail that the Liberty function gives for the state,
- has an internal net that drives a transistor gate (`xb` of `omleak_maj3_1`, `nb` of `omleak_xnor2_1`, `sb` of `omleak_mux2t_1`, the stage net of `buf_1`) outside 10% of VDD of either rail,
- has a state whose source currents do not balance: their sum times VDD must be at most the resolution in `config/library.toml` (0.2 fW) for each transistor of the cell.

The last rule is Kirchhoff's current law over the state's sources, which the sky130 models obey only to a residual that grows with the number of transistors. Over the 29216 results of the 14 result tables of `omleak -j 7 characterise` at ab28c23, the largest residual was 0.083 fW per transistor (`omleak_nand4_4`) on the netlists of record and 0.056 fW per transistor on the extracted views, so every cell stays below half its limit. A netlist that keeps small resistors leaves far more (section "Extracted views").

Internal nets are found in the netlist of record as the gate nets of its transistors that are not ports. A net between the devices of a stack is no gate net and may sit anywhere. The unit test `SimNgspice.InternalNodeAtMidRailFailsThePoint` holds such a net at half VDD in a cell whose output still reaches its rail, and the run fails there.

A failed run stops the characterisation with the log's name and line. No default is ever substituted and no neighbouring value is borrowed. ngspice runs with its standard output line-buffered (`stdbuf -oL`) and both streams in one pipe, because its error notes go to standard error and could otherwise land inside a printed vector. Each run folder under `build/runs/` (one per part, `SECTION-PART`) holds the deck, the log of the parse and of every pass, and the result table, which records every terminal current of every state at every point. Any line that ngspice prints as an error, in the parse or in a pass, ends the run with the deck, ngspice's lines and, when one included netlist holds the line that ngspice numbers, that file and line. A question that ngspice asks after a parse error (`Run Spice anyway? y/n`) counts as such a line, so omleak never waits for an answer.

## Model bins

The kit defines each transistor (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt` and the others in `continuous/models_fet.spice`) as a subcircuit that holds all of its binned `.model` cards, 48 for each of these two, with expressions of the instance's W, L and nf. ngspice builds every card of the subcircuit for every transistor, and ngspice picks the one card whose size range holds the instance. A deck of omleak therefore loads a copy of the models in which each device subcircuit keeps only the cards that a size of the deck can pick. Every other line of the files stays as shipped, so ngspice picks the same card from the copy as from the whole set.

A card is kept when its closed ranges `[lmin, lmax]` and `[wmin, wmax]` hold the L and W of a transistor of the deck, or its W/nf for a transistor with fingers, so both neighbours at a bin edge stay. Sizes are read as the netlists write them, in the unit of the models' `.option scale` (1 µm for the kit), from every subcircuit that the deck instantiates, down through the subcircuits that those instantiate, after `extract` has written the extracted views. Each command that writes a deck works the sizes out again for that deck, so a resized cell, a fault build's patch or an extracted size always gets a copy of its own.

| rule | what omleak does |
|---|---|
| a size that no card holds | stops before anything is simulated, naming the cell, the device and its L, W and nf |
| a size given as an expression, or no `l` or `w` | stops, naming the file and line |
| a device file whose cards give no numeric `lmin`, `lmax`, `wmin` and `wmax`, or that continues a card across a comment, or no device file at all, or two `.option scale` values | loads the shipped `.lib` and says so on standard error |
| a section that the shipped `.lib` does not hold | loads the shipped `.lib`, and ngspice stops the run naming the section |

The copy lies in `build/models/KEY/`, with `KEY` a hash of the shipped files and the deck's sizes. It holds the cut device file (`continuous/models_fet.spice`) and one `.lib` per section of the shipped `.lib` (`tt/sky130.lib.spice` and so on). Each repeats its section's entry as shipped, with every included file named by its absolute path and the device file by its copy. A file per section is needed because ngspice reads the included files of every section of a library file, whichever section a deck asks for. A deck of one resistor took 8.08 s to load with the shipped `.lib` and 0.33 s with the tt entry alone (a one-off run of ngspice 45 on this machine at e67b765, not part of the tests). The copy is written at run time and never committed. Its content enters the fingerprint of every part that loads it, so a result table is refitted only from the same cards. A copy whose files already hold the same text is left in place.

Every copy is checked as it is written. The cut device file must equal the shipped file line for line, apart from whole cards left out, so that a kept card with a changed, missing or added line stops the command with the card and the shipped line. `omleak bins` then holds the copy against the shipped models by simulation. It solves one transistor of each (device, L, W, nf) of the library, off with the highest listed VDD of the section across it and on, at the coldest and the hottest listed temperature of each section that has a surrogate of its own, once with the shipped `.lib` and once with the copy cut to all of those sizes. Every printed current (`numdgt=12`) must be the same string, and the card check must find nothing. The report goes to `build/report/bins.md`. In the model bins stage of the two-core run of `.ci/run` at 055558f, the 12 sizes of the library gave 960 equal values, and each section's deck of 24 transistors took 10.4 s to 11.8 s with the shipped `.lib` and 0.5 s to 0.6 s with the copy. Because every state of every cell is built from these transistors, this covers every deck at a small fraction of a shipped parse of the library. The `pruned_card_line` fault of `signoff/omleak.toml` leaves the line that sets `vth0` out of every kept card, and `omleak bins` must find values that differ. The last continuation line of every card holds only BSIM4 defaults that act through stress the instances turn off, so leaving that line out would change no value. signoff simulates with the shipped files.

### The kit's compatibility mode

Every ngspice process of omleak runs with `-D ngbehavior=hsa -D ng_nomodcheck`, the two settings of the kit's own ngspice init (`$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`). The fingerprints of the result tables and of the stored direct values include them. In HSPICE compatibility a device whose W or L lies exactly on a bin edge takes the card that the cards' limits give, while ngspice's own mode keeps it on the card below the edge, and 0.551 µm with it. The kit's cards do not join at every edge. A single `nfet_01v8` at L 0.15 µm, off with 1.95 V across it at ff and 100 C, drew the currents below (one-off runs of ngspice 45 on this machine, not part of the tests).

| W µm | ngspice's own mode A | kit's mode A |
|---|---|---|
| 0.549 | 1.592e-11 | 1.592e-11 |
| 0.55 | 1.586e-11 | 2.498e-11 |
| 0.551 | 1.580e-11 | 2.512e-11 |
| 0.56 | 2.636e-11 | 2.636e-11 |

The sizes that the kit's cells use sit on such edges: W 0.55 µm and 1.0 µm, and the hdll pfets' L 0.18 µm. signoff runs its decks in the kit's mode. Before omleak did, signoff's leakage check of the hdll library failed 12 of its 384 items by up to a factor of 1.75 (a one-off `signoff run signoff/omleak_hdll.toml` on the libraries that `omleak characterise` wrote at a3bfb95, in ngspice's own mode) (`omleak_hdll_maj3_1` `!A&B&!C` at `ss_100C_1v60`, 5.52 pW written against 9.67 pW), while omleak's own verify passed every point in its own mode. The unit test `SimNgspice.BinEdgeTakesTheCardItsLimitsGive` solves the nfet at 0.549, 0.55 and 0.56 µm through the command line that omleak uses and needs 0.55 µm within 10% of 0.56 µm. The change moved the hd library as well. Of the 2576 values that `omleak -j 6 characterise` wrote at a89f51c, 216 differ by more than 1% and 32 by more than 5% from the libraries that an earlier `characterise` in ngspice's own mode had left in the same checkout (its `tt_025C_1v80` equals the sample committed from the run at 43e6930, line for line), the largest by 22.2% (`sky130_fd_sc_hd__nand2_1` `A&B` at `ff_100C_1v95`, 0.954 nW before and 0.742 nW after). Every value that moved by more than 5% is at ff and 100 C, where a pfet of W 1.0 µm carries the state. At `tt_025C_1v80` no value moved by more than 0.23%. The surrogate study and the benchmark (doc/reports/surrogate.md, doc/reports/benchmark.md) and the one-off measurements quoted in other sections before this one were run in ngspice's own mode, and have not been run again.

## Parts

The cells of a model section are split into parts, and each part is a run of its own, with its folder under `build/runs/` (`tt-1`, `tt-2` and so on), its own ngspice process and its own simulate, fit and refine loop. A part takes whole cells in the order of `config/library.toml` for as long as its deck stays within `part_transistors` of `[plan]`. The deck holds one instance per state, so a cell counts as its transistors times its states, and the netlist of record of an extracted kit cell follows the cell (section "Extracted views"). A cell larger than the limit gets a part of its own. `omleak characterise` prints the transistors and cells of each part before it simulates. With the nine cells and the limit of 300, every section has four parts.

| part | cells | deck transistors |
|---|---|---|
| 1 | `sky130_fd_sc_hd__inv_1` to `omleak_nand4_1`, with the netlists of record of the three kit cells | 184 |
| 2 | `omleak_nand4_4` | 128 |
| 3 | `omleak_aoi221_1`, larger than the limit | 320 |
| 4 | `omleak_maj3_1`, `omleak_xnor2_1` and `omleak_mux2t_1` | 184 |

`omleak characterise` therefore runs 28 sessions, four for each of the seven sections, where the limit of 600 gave two parts and 14 sessions.

Each ngspice process loads its models and parses its deck before the first point. Every deck loads a copy of the kit's models cut to the transistor sizes of the deck, so the load takes a fraction of a second and most of the time goes to the operating points. An operating point costs more per transistor in a larger deck, so small parts are cheap as long as the load stays small against their points. The limit was chosen from a sweep over library size and limit. The sweep characterised every part of tt of a scale library, 1, 2, 4 and 8 copies of the nine cells under new names written by `tests/scale/generate.py`, with `omleak -j 1 characterise --section tt --run-section tt-K`, two runs at once. The scale library holds every cell as an own netlist of record, without extracted views, so at 300 one copy takes three parts where the nine-cell library takes four. To keep within its time the sweep used a reduced plan of 4 temperatures, 2 voltages and no refinement, 13 operating points per part. The table gives the ngspice CPU time per 1000 deck transistors, summed over the parts, and the largest peak memory of one part in the row.

| limit | 1 copy, 788 transistors (s) | 2 copies (s) | 4 copies (s) | 8 copies, 6304 transistors (s) | largest peak (MB) |
|---|---|---|---|---|---|---|
| 150 | 11.2 | 10.9 | 10.4 | 10.6 | 33 |
| 300 | 12.4 | 11.3 | 11.4 | 11.2 | 43 |
| 600 | 12.8 | 16.6 | 17.2 | 17.7 | 61 |
| 1200 | 24.8 | 27.3 | 32.6 | 31.9 | 114 |
| 2400 | 24.8 | 24.3 | 34.5 | 36.6 | 220 |
| 4800 | 24.8 | 24.3 | 44.1 | 54.6 | 419 |
| one part | 24.8 | 24.3 | 44.1 | 96.2 | 549 |

One copy is a single part from the limit of 1200 up, two copies from 2400 up and four copies from 4800 up, so those entries are the one-part run. The table was made by `taskset -c 6,7 tests/scale/sweep.py --sizes 1 2 4 8 --limits 150 300 600 1200 2400 4800 --default-plan-sizes 1 --jobs 2 --max-part 7000 --reuse` at commit e67b765, on two cores of a machine that other work shared, and no earlier run was there to reuse. The report "Benchmark" (section "Parts and library size") gives every row with its parts, operating points, wall time, CPU time and peak.

At the limit of 150 the CPU time stays between 10.4 s and 11.2 s per 1000 transistors from one copy to eight, 8.8 s for 788 transistors and 66.9 s for 6304, so the cost grows with the transistor count and no faster. The limit of 300 costs 4% to 11% more than 150, and 600 costs 15% to 67% more. One part grows from 24.8 s per 1000 transistors at one copy to 96.2 s at eight copies, where the part of 6304 transistors took 607 s of CPU time and 549 MB. Every peak at 150 and 300 is below 50 MB, which is small against the memory of a node. With the shipped models the sweep at e43bdc6 had given 62.1 s to 66.0 s per 1000 transistors at 600 and 98.9 s to 117.6 s at 150. The copy cut the cost at 600 to between 19% and 28% of that and at 150 to about a tenth, and it moved the cheapest limit from 600 to 150.

The limit of 150 is nonetheless not used, because the nine cells do not characterise with it. It gives each section six parts, and the first holds only the three kit cells and their netlists of record (56 deck transistors). In fs that part fails its DC solution at -40 C and 1.9375 V, a point of its first pass. ngspice gives up gmin and source stepping and falls back to a transient operating point, which ends the run (section "Operating point checks"). In the part of 184 transistors at 300 the same point converges by dynamic gmin stepping, and in the part of 312 at 600 by true gmin stepping. The runs were `taskset -c 6,7 omleak -j 2 --config build/probe-library-L.toml characterise --section fs` at c4ac773, with the copy of `config/library.toml` changed only in `part_transistors`, for 150 and 600, and the whole `taskset -c 6,7 omleak -j 2 characterise` at 5287b3f for 300. That run published all 28 corners with no cell left out, from 1060 operating points in 28 sessions, in 5 minutes 15 s on two cores. Whether a marginal point converges depends on the other instances in its deck, so a new cell or a new limit must pass `characterise` before the library relies on it. That failing point was the round-off of the kit wrapper's diffusion resistance, which the DC views now short (section "Kit cells that a user adds"), and with them the whole library characterises at the limit of 150 too, with all 28 corners published and nothing left out (`omleak -j 4 characterise` on a copy of `config/library.toml` changed only in `part_transistors`, at be9928a). The limit stays at 300 until the sweep is run again with these views.

The reduced plan solves few points. With the default plan every part refines on its own, and smaller parts gain more, because each of their points is cheaper. One copy took the following, from the same sweep.

| limit | parts | operating points | ngspice CPU (s) | peak (MB) |
|---|---|---|---|---|
| 150 | 6 | 401 | 36.3 | 34 |
| 300 | 3 | 229 | 39.6 | 43 |
| 600 | 2 | 168 | 59.7 | 51 |
| one part | 1 | 107 | 167.2 | 86 |

From the difference between the two plans, each further point cost about 0.65 s per 1000 deck transistors at the limit of 150, 0.89 s at 600 and 2.0 s in the single part of 788 transistors. In one part every cell is solved at the lines that refinement adds for any of them. At 150 the part of `omleak_aoi221_1` alone took 107 points, as many as the single part, and the other parts 50 to 61.

ngspice evaluates BSIM4 devices on two OpenMP threads unless its variable `num_threads` says otherwise, and the `OMP_NUM_THREADS=1` that omleak sets for each session does not change that. Every deck template of omleak has therefore set `num_threads=1` in its control block since this sweep, and the tt verify deck of the run of `.ci/run` at 4f0b9e1 printed the same 12324 values on one thread as with that line taken out, on two (a one-off comparison, not part of the tests). The CPU times of the sweep include the second thread, and in one row of the sweep CPU time exceeds wall time by 64% (the default plan in one part, 167.2 s against 102.2 s). A check with one thread gave the same order. It was run as `taskset -c 6,7 tests/scale/sweep.py --out build/scale-one-thread --sizes 1 8 --limits 75 150 300 600 --default-plan-sizes 1 --jobs 2 --max-part 7000` at e67b765, with `HOME` set to a scratch folder whose `.spiceinit` held `set num_threads=1`. Its table notes uncommitted changes, which were edits to `src/bench.cpp` that the omleak binary did not hold. The table gives the ngspice CPU time per 1000 deck transistors.

| limit | 1 copy, reduced plan (s) | 8 copies, reduced plan (s) | 1 copy, default plan (s) |
|---|---|---|---|
| 75 | 8.4 | 9.5 | 30.3 |
| 150 | 8.1 | 9.0 | 33.4 |
| 300 | 9.9 | 9.3 | 42.6 |
| 600 | 10.5 | 13.4 | 55.5 |
| one part | 20.2 | 110.7 | 148.6 |

With one thread 300 costs 3% to 28% more than 150, and 600 costs 30% to 66% more. The limit of 75 costs 3% to 6% more than 150 with the reduced plan and 9% less with the default plan, but it would leave the nine-cell library the same first part of 56 transistors as 150. Its only figures come from this check. A run of it with two threads, made after the sweep, found the same decks two to four times slower than the sweep had (the part of `omleak_aoi221_1` alone took 6.0 s of wall time against 2.5 s), so it is left out of the sweep's table.

## gmin

ngspice's `gmin` is a shunt conductance that it adds across junctions. At its default of 1e-12 S it swamps cold leakage. The floor study (`omleak floor`) solves every state at the coldest, lowest-voltage sample point of each built section with gmin stepped by decades from 1e-12 S to 1e-24 S, and takes the largest gmin at which no state's power moves by more than 0.1 fW over the next two decades.

Each state is read on both sides of the cell: the defined total on the side of `VPWR`, `VPB` and the high inputs, and the same power on the side of `VGND`, `VNB` and the low inputs. A move counts as far as both sides move. A change of the state's power shows on both sides by Kirchhoff's current law, while ngspice's round-off of one source's current shows on one. With the cells of this library the round-off is far larger than the limit. In the state `A1&A2&!B1&B2&C1` of `omleak_aoi221_1`, whose output is low, the fs study point draws 1.72 pW through `VPB`. From 1e-18 S down that reading wanders over 0.68 fW with no trend, while the `VGND` reading of the same state repeats to within 0.001 fW. Judged on the defined total alone, no gmin would hold.

| figure | value | run |
|---|---|---|
| chosen gmin | 1e-18 S | `omleak floor`, doc/reports/floor.md |
| points of the study | the coldest, lowest-voltage sample of tt, ss, ff, sf and fs | the same run |
| largest move on both sides over the next two decades at 1e-18 S | 0.0181 fW (fs, `omleak_aoi221_1` `A1&!A2&B1&!B2&!C1`) | the same run |
| largest move on both sides at 1e-17 S | 0.1697 fW (fs, `omleak_nand4_4` `A&B&C&!D`) | the same run |
| wander of the defined total below 1e-18 S (largest spread of any state) | 0.68 fW (fs, `omleak_aoi221_1` `A1&A2&!B1&B2&C1`) | the same run |

With the first four cells the study judged the defined total alone and chose 1e-19 S. The team's other cells brought the round-off of the bias-pin readings above 0.1 fW, and the two-sided reading chooses 1e-18 S. gmin's own shunt current at 1e-18 S is 1.8e-18 A per junction at 1.8 V, 0.002 fW, so the shunts of a cell add well under 0.1 fW to its defined total.

The same gmin serves characterisation, verification and `signoff` (`[spice] options` in `signoff/omleak.toml`). CI runs `omleak floor --check`, which fails when the study's choice differs from `config/library.toml`. The check solves the steps from 1e-12 S down to two decades below the configured gmin, because the choice is the largest step that holds and no lower step can change it. It also fails when the configured gmin itself does not hold. Run the study again when you add a section or a cell class.

## Sample plan

Each model section that owns a surrogate is sampled on a grid of temperatures and voltages that `[plan]` in `config/library.toml` sets.

| key | value | meaning |
|---|---|---|
| `temperatures` | 9 | temperatures spaced evenly in 1/T over the characterised range, widened to the section's coldest and hottest listed temperature |
| `temp_range_c` | -40 C to 125 C | the characterised range |
| `voltage_step` | 0.25 V | voltages spaced evenly over the listed voltages widened by `vdd_margin`, as many as keep every step within 0.25 V |
| `voltages` | 3 | the fewest voltages |
| `vdd_margin` | 0.05 V | widening beyond the lowest and highest listed voltage |
| `checks` | `lines` | where the check points lie |
| `refine_limit` | 3 | samples that refinement may add to a state line |
| `part_transistors` | 300 | deck transistors of one part at most (section "Parts") |
| `form` | `split` | the surrogate form |

tt thus starts with 4 voltages from 1.25 V to 2.00 V, ss with 4, and ff, sf and fs with 3. The temperatures of tt reach 150 C, those of `tt_150C_1v80`. The planner fails when any sample point equals a listed corner, so every listed corner is held out.

The first pass solves the samples and the check points together. With `lines` the checks are the midpoints along T (the mean in 1/T) on every sample voltage, and the midpoints along VDD at every sample temperature. Every voltage is checked in temperature because the knee of a state, where a flat drain leakage hands over to a steep climb, moves with VDD, so a check on one voltage line says little about the next. Every temperature is checked in VDD for the same reason the other way round. With `tt_025C_1v28` listed (stage "low corner"), the tt samples start at 1.23 V, and a bend of `omleak_aoi221_1` between 1.23 V and 1.42 V shows at the middle temperatures only. With checks along VDD at -40 C and 150 C alone, every check of `A1&A2&!B1&B2&!C1` read 0.14 of the bound or less, while its range point at 13.7 C and 1.294 V missed by 5.45% (`tests/low_corner.sh` at 9be6e4c, whose `lines` pattern had no other checks along VDD). `lean` checks along T on the lowest voltage only, `edges` on the lowest and the highest voltage and along VDD at the middle temperature as well, and `all` checks every midpoint and cell centre of the grid. Whatever the pattern, verify holds each surrogate at its range points, across the whole sampled range (section "Range points").

The table gives each pattern's cost and its worst range point, as a share of the allowed error, on the hd library and the hdll library. Each was a whole `characterise` of `config/library.toml` or `config/library_hdll.toml` with only `checks` changed, on six shared cores (`omleak -j 6`, one-off runs that are not part of the tests). The rows `lean`, `edges` and `all` were run at bd7216d, whose patterns of those names are the present ones, and the row `lines` at b85f980. The operating points are those of every part's samples, checks and identity points, and the CPU time is ngspice's, summed over the parts. It depends on the load of the machine (the same hd `lines` characterisation took 122.4 s of it in the two-core run of `.ci/run` at b85f980), so the operating points are the firmer measure of cost.

| checks | hd operating points | hd ngspice CPU s | hd worst range point | hdll operating points | hdll ngspice CPU s | hdll worst range point |
|---|---|---|---|---|---|---|
| `lean` | 1060 | 68.2 | 1.25, a miss (`inv_1` `A` at `ss_range_t7_v0`, 102.8 C and 1.294 V, 6.26%), so every ss corner is left out whole | 707 | 55.7 | 0.82 |
| `edges` | 1338 | 85.4 | 0.77 (`inv_1` `A` at `ss_range_t6_v0`) | 956 | 62.9 | 0.49 |
| `lines` | 2211 | 185.8 | 0.60 (`omleak_nand4_1` `!A&!B&C&D` at `tt_range_t0_v1`) | 1249 | 106.0 | 0.49 (`omleak_hdll_nand4_4` `!A&B&C&!D` at `fs_range_t0_v0`) |
| `all` | 3026 | 244.0 | 0.57 | not run | | |

With `tt_025C_1v28` listed as well (the configuration of the stage "low corner"), tt's five sample voltages run from 1.23 V to 2.00 V. The next table gives the tt section's cost and its worst range point in that configuration, from `characterise --section tt` with only `checks` changed, at b85f980 on six shared cores (one-off runs), and for `lines` from the stage "low corner" of the two-core run of `.ci/run` at b85f980.

| checks | tt operating points | worst tt range point |
|---|---|---|
| `lean` | 279 | 1.09, a miss (`omleak_aoi221_1` `A1&A2&!B1&B2&!C1` at `tt_range_t3_v0`, 13.7 C and 1.294 V, 5.46%), so the cell is left out of every tt corner |
| `edges` | 385 | 0.43 |
| `lines` | 692 | 0.43 (`omleak_nand4_1` `!A&!B&C&D` at `tt_range_t0_v3`, 2.17%) |
| `all` | 948 | 0.43 |

`edges` met every range point of these configurations with fewer operating points than `lines`, because its checks along VDD at the middle temperature found the bend of `omleak_aoi221_1` as well. `lines` is the default all the same, because it checks every sample line of a section in both directions, while `edges` leaves the middle voltage lines unchecked in temperature and every temperature line but three unchecked in VDD. On the hdll library `lean` met every range point as well.

omleak then fits every state and compares it with every check point. Where a check misses by more than half its bound, its temperature (for a check along T) or its voltage (along VDD) becomes a sample line of the whole grid, worst first. A new line that would hit a listed corner moves by 0.5 C or 10 mV. The same session solves the new samples and the midpoints beside them, and omleak fits again. This stops when no check misses by more than half its bound or when a state line has gained `refine_limit` samples. A state whose worst check still misses its bound is reported by name with its miss, and its cell is left out of every corner that the surrogate serves. The characterisation report (`build/report/characterise.md`) gives each section's passes, samples and checks, the lines that refinement added, and each state's worst check. In the characterise stage of the two-core run of `.ci/run` at b85f980, the hd library's 20 parts of sections that own a surrogate took 2211 operating points in 28 model loads, and refinement added lines to 11 of them. The part of `omleak_aoi221_1` in tt ended with 12 by 7 samples, and each ss part gained one to three temperatures and one or two voltages, among the temperatures 108.1 C between the samples at 92.6 C and 125 C in every ss part (`build/report/characterise.md` of that run).

## Surrogate

The default form (`split`) separates the mechanisms in linear power, using the currents that the session reads anyway. Each state's total is split into three parts:

| part | read as | carries |
|---|---|---|
| `VPB` | the power that the n-well pin delivers | drain leakage and junctions of the pfets |
| `VNB` | the power that flows out through the p-well pin | drain leakage and junctions of the nfets |
| channel | the rest, on the side of the cell that does not subtract the larger bias part | subthreshold conduction between the rails and through the inputs |

A bias pin read as round-off has no part. Each part gets a tensor-product cubic spline of its logarithm in x = 1/T (T in kelvin) and 1/VDD, with not-a-knot ends, and the parts are added. Each part on its own is a smooth exponential, so the knee of the total (for example a drain-leakage floor that a 0.9 eV term overtakes near 60 C) needs no samples of its own. Where a part is below 1e-4 of the state's total, or not positive, its logarithm is continued linearly in 1/T from the samples where it counts, because a part that sinks to ngspice's resolution would otherwise ring through the whole spline. A state whose part is negative beyond that share is fitted on its total.

Three more forms can be chosen with `form`: `spline` (one spline of ln P of the total in 1/T and VDD, the first landing's form), `mechanism` (a sum of drain-leakage, subthreshold, junction and linear-floor terms in linear power, fitted by Levenberg-Marquardt on ln P) and `lowrank` (the states of a cell share the mean and 3 basis functions of ln P over the grid, each interpolated by a spline). `omleak study` compares the forms on dense reference sweeps at several budgets and writes doc/reports/surrogate.md. On the first three kit cells all four forms were tried, and the split form met the bound with the fewest operating points and extrapolated to 150 C several times better than the others. The study at b85f980 (`omleak -j 6 study --form split --form spline --budget "7 T, lean" --budget "9 T, lean" --budget "9 T, edges" --budget "9 T, lines"`, 20 minutes on six cores) ran in the kit's compatibility mode, on the kit cells' extracted views with their netlists of record beside them. The split form at 9 T met the bound at every reference point of every section with each of the three check patterns, at a worst ratio of 0.83, with 333 operating points for `lean`, 403 for `edges` and 738 for `lines`. At 7 T it missed (1.46, `omleak_nand4_1` `!A&B&C&!D` at -35 C and 1.95 V in tt), and the spline form missed at 9 T with `lean` (1.10 in fs). The mechanism and lowrank forms were not run on the nine cells. The study builds each section as one part of every cell, so a line that refinement adds for one cell serves them all. `characterise` refines each part apart, and there the part of the kit cells in ss, refined by its own checks alone, missed with `lean` at a range point (section "Sample plan"). The study therefore does not choose the check pattern. The default is `split` at 9 T with `lines`, and the range points hold it in every run.

Beyond the sampled range a spline continues along the tangent at its end knot. A prediction outside the characterised range, or outside the sampled voltages, is flagged as extrapolated, also where the samples of its section reach it. The flag is written as a comment on the library and on every cell, in the characterisation report and on standard error. An extrapolated corner is held to the same bound as any other.

## Extracted views

A cell whose entry in `config/library.toml` names a `layout` is written from its layout-extracted netlist. `omleak extract`, which `omleak characterise` runs first, runs Magic in batch on the layout (`decks/extract.tcl`, with the kit's `sky130A.magicrc`) and extracts it twice. The devices-only extraction (`ext2spice lvs`) is matched by netgen against the netlist of record with the kit's `sky130A_setup.tcl`. netgen exits with 0 whatever it finds, so omleak reads its report, and anything but "Circuits match uniquely." with no "Property errors were found." leaves the cell without an extracted view and stops the run with the report's lines. The second extraction adds resistance and capacitance. Its devices carry the drain and source areas and perimeters (`ad`, `as`, `pd`, `ps`, in microns) that the kit's SPICE lacks.

The DC view that omleak writes to the cell's `extracted` path shorts every extracted resistor, whatever its value, by merging its two nodes, and keeps every device and every capacitor of a value above 0. It also shorts the diffusion resistance of every transistor (section "Kit cells that a user adds"). A merged net takes the name of its port, or else the base of Magic's names (`a_113_47` for `a_113_47.t0` and `a_113_47.t1`). Capacitors are sorted and numbered afresh, because Magic writes some of them in an order that changes from run to run, and the view must be the same file for the same layout. The views of the kit cells hold 11 (`inv_1`), 28 (`buf_1`) and 22 (`nand2_1`) shorted resistors (`omleak extract` in the characterise stage of the two-core run at 7a802d9).

Resistors are shorted because a small resistor corrupts the DC solution. ngspice's round-off at a node is about G·ε·VDD for the largest conductance G there, so the 0.49 Ω rail resistor of `nand2_1` leaves a residual current comparable with a cold state. The Kirchhoff check of every operating point (section "Operating point checks") guards the rule. In a scratch deck of the unmerged `nand2_1` at tt, from -40 C to 125 C and 1.28 V to 1.95 V, the residual reached 2.67 fW against the limit of 0.8 fW for its four transistors, while the merged view stayed at 0.16 fW. That deck was a one-off run and is not part of the project. The fault `unmerged_resistors` of `signoff/omleak.toml` keeps every resistor, and characterise then stops at `sky130_fd_sc_hd__inv_1` `!A` with 0.509 fW against its limit of 0.4 fW (the signoff stage of the two-core run at 7a802d9).

Each extracted cell is characterised with its netlist of record beside it in the same part, as a twin named `CELL__record` (the kit's subckt under that name, which extract writes to `build/extract/CELL/record.spice`). The twin is fitted, checked and predicted at every corner like any cell, and its values go to `build/report/predictions.tsv`, but never into a library. Verify and signoff simulate the very file that extract wrote (`netlist` under the cell's `[[cell]]` in `signoff/omleak.toml`). The floor study runs on the netlists of record.

`omleak view-ratios` writes the report "Extraction report" (doc/reports/extraction.md), with the ratio of the two views per state and corner. It explains the ratios with a second simulation of only the transistors that carry each state's leakage, once with the record's parameters and once with the extracted geometry, one ngspice session per model section. The views differ most where a stack of off transistors carries the state, as in `nand2_1` `!A&!B`, because the junction geometry moves the node between them.

### Layouts from a GDS library

The kit ships its hdll cells without Magic views, as GDS (`$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`) and CDL. An hdll kit cell therefore names the whole GDS library as its `layout`, and omleak finds the cell in it by name. Its netlist of record is the converted CDL, which omleak writes from `cdl` to `converted` in `[kit]` when it loads the configuration and which then serves as the kit's `cells_spice`. A `layout` must end in `.mag` or `.gds`, or the configuration is refused at that line. Before Magic runs, `omleak extract` reads the structure names of the GDS and stops with the configuration's line, the cell and the GDS when the library holds no cell of that name. A file that is not a GDS library, or that ends before its ENDLIB record, stops the run with the file and the byte.

The template reads the library with `gds readonly true`, runs `readspice` on the netlist of record and then loads the cell. The ports cannot come from the GDS alone. A devices-only extraction of each cell loaded straight after `gds read` (Magic 8.3.629, a scratch script) lost the output of `buf_1` and an input of `nand2_1`, and gave every cell its ports in another order.

| cell | ports straight from the GDS | ports after `readspice` |
|---|---|---|
| `sky130_fd_sc_hdll__inv_1` | `VPB VNB VGND VPWR A Y` | `A VGND VNB VPB VPWR Y` |
| `sky130_fd_sc_hdll__buf_1` | `VGND VPWR A VPB VNB` | `A VGND VNB VPB VPWR X` |
| `sky130_fd_sc_hdll__nand2_1` | `VPB VNB VGND VPWR Y B` | `A B VGND VNB VPB VPWR Y` |

From there on the cell goes through the same two extractions, the same match and the same DC view as a Magic view. netgen matches each of the three cells uniquely against the converted CDL, with no property error, and every device keeps its CDL size in microns (nfets at L 0.15 µm, hdll pfets at L 0.18 µm) and gains `ad`, `as`, `pd` and `ps`. The DC views hold 11, 28 and 28 shorted resistors and 24, 38 and 43 kept capacitors (`inv_1`, `buf_1`, `nand2_1`, `omleak extract` on `tests/cases/extract/hdll_kit.toml` at 2174149). A netlist of record whose hdll pfets are 0.15 µm long matches uniquely with property errors, and the run stops with

    omleak: error: sky130_fd_sc_hdll__inv_1: netgen finds property errors in the layout's devices against RECORD (a device of another size), so no extracted view is written.

followed by netgen's lines, one such message per cell.

Magic reads all 334 cells of the library for every extracted cell, so a cell from the GDS costs about twice as much as one from a Magic view. `omleak extract` on `tests/cases/extract/hdll_kit.toml` at 2174149 took 7.0 to 7.3 s for the three cells on one core (`taskset -c 5`, `-j 1`, three runs) and 2.8 to 2.9 s with `-j 3` on three cores. The three hd kit cells from their Magic views took 3.2 to 3.6 s and 1.2 to 1.25 s in the same way. Magic alone took 2.6 to 2.8 s to start and read the hdll GDS, against 0.5 s to start, in a scratch script on one core.

### States at the floor

Extracted states can lie far below ngspice's resolution. At `ss_n40C_1v28` the extracted `nand2_1` `!A&!B` reads 0.09 fW in verify's direct run, where its netlist of record gives 12.85 fW (section "Bounds"). A state line with any sample below ten times the resolution (2 fW), where ngspice's wander is a tenth of the reading or more, is fitted on ln(P + P0) in place of the split form, with P0 the resolution of 0.2 fW. A prediction below zero is written as zero. The characterisation report lists every written value below 2 fW (section "States at the floor"), and the extraction report gives such values as at the floor, without a ratio. The absolute bound of the cell's class governs them.

## Kit cells that a user adds

A library team first adds more of the kit's own cells, each with its Magic view, and they go through the same extraction and the same shared deck as the library's three kit cells. The test library `tests/cases/kitcells/library.toml` holds the library's `inv_1`, `buf_1` and `nand2_1` and twelve cells of other families (`nor2_1`, `nor3_1`, `a21oi_2`, `o21ai_1`, `a22oi_1`, `o22ai_1`, `xor2_1`, `xnor2_1`, `mux2_1`, `mux2i_1`, `maj3_1` and the two-output `ha_1`), each from its extracted view with the kit's netlist as its twin, at `tt_025C_1v80` and `tt_100C_1v80`, sampled from -40 C to 125 C as the library is. Its classes take the bounds of the specification's classes (`tests/cases/kitcells/bounds.toml`). The stage "kit cells" of `tests/run.sh` characterises, verifies and publishes it under `build/kitcells/`, checks that every cell or corner left out stands on `signoff/pending` as `kitcells:liberty:CELL/CORNER/present`, and writes the extraction report of its cells to `build/report/extraction_kitcells.md`.

Magic writes a coupling capacitor of value 0 where it falls below its threshold, such as `C2 B1 A1 0` in `a21oi_2`. Such a capacitor carries nothing at DC or in a transient, so the DC view drops it and counts it apart from the capacitors whose nodes merged. Seven of the twelve added cells hold one or two (the kit cells stage of the two-core run at 342e5a9). A capacitor of negative or unreadable value still stops the extraction with its file and line.

### Diffusion resistance in the DC view

The DC view sets `nrd=0` and `nrs=0` on every transistor, in place of any value that the netlist gives, so that the diffusion resistance of the kit's device wrapper is shorted like the extracted resistors. The wrapper defaults to `nrd = nrs = 0.14/w` squares of `rsh`, about 1850 Ω, which puts some 260 Ω between each drain or source and an internal node of a 1 µm device. At leakage currents, below a nanoampere, that resistance drops well under a microvolt, but its conductance of about 4 mS brings round-off of about G·ε·VDD, some 1e-18 A, into every drain and source node (section "Extracted views").

That round-off is what failed the trial of the plan's section "Cells a user adds". Without the rule, the fifteen kit cells and their twins failed the first point of seven of their eight parts, -40 C and 1.75 V. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which omleak refuses. Each failing state holds a node between off pfets, such as `a_109_297` of `a22oi_1` in `A1&A2&B1&B2`. Its junction sidewalls to the n-well and the off channels hold it with about 1e-17 S at -40 C, so round-off of 1e-18 A moves it by tens of millivolts from one Newton step to the next, beyond the convergence tolerance of 1.8 mV. In a deck of the four pfets around that node, with the node held at a source and swept from 1.70 V to 1.80 V, the current into it came out as multiples of 8.7e-19 A (2⁻⁶⁰) with no trend. With `nrd=0` and `nrs=0` it fell steadily from 2e-19 A to -5.7e-18 A, apart from two points near 1.71 V. Warmer states are held by larger currents, and the record twins carry no junction geometry, so both solve with the wrapper's resistance.

| deck at -40 C, 1.75 V | with the wrapper's diffusion resistance | with `nrd=0`, `nrs=0` |
|---|---|---|
| each state of the fifteen extracted cells alone | 12 states of `nor3_1`, `o21ai_1`, `a22oi_1`, `o22ai_1`, `xor2_1` and `maj3_1` fail | all solve, without gmin stepping |
| the eight parts of the test library, every point of their first pass from -40 C to 125 C | seven parts fail, at 6 to 13 of their 39 points, in 19 s to 68 s per part | all solve, in 1.9 s to 4.3 s per part |

The figures of this table and the next come from scratch decks of those parts, which were one-off runs and are not part of the project. Before the cause was found, these were tried on the same parts and did not make them solve while keeping the values.

| tried | outcome |
|---|---|
| `.nodeset` on every output at its logic level | the same failures |
| `.nodeset` on every node, internal and device nodes too, at the rail of its level in a solved deck | the same failures |
| `itl1` 1000 or 10000, `itl2` 500, `gminsteps` 100, `gminfactor` 2, `noopiter`, `pivtol` 1e-30, `klu` or `vntol` 1e-9 | failures remain |
| a DC sweep of temperature from -10 C in steps of 0.5 K, each point starting from the last | gmin stepping from -23 C, a transient operating point at -28 C |
| `gshunt` 3e-17 S from every node to ground | every part tried solves, but `nand2_1` `!A&!B` at -40 C and 1.85 V moves from 0.096 fW to 1.03 fW, after the shunts' own power is subtracted |

The deck sets no `.nodeset`, because nodesets changed no failure in these runs and the shorted diffusion resistance cures every one of them. A point that fails still stops the run, and no value is ever substituted.

The rule also changes the values of the library's three kit cells, which are written from their DC views, though little. Against the characterise stage of the two-core run at 342e5a9, `omleak -j 6 characterise` at be9928a moved their predicted values by at most 2.47 fW (`nand2_1` `A&!B` at `sf_100C_1v60`, 54137 fW) and by at most 0.14% among values above 2 fW (`buf_1` `A` at `ss_n40C_1v28`, 15.91 fW to 15.89 fW). In the same comparison, the record twins, whose netlists did not change, moved by up to 0.56 fW, because a different deck orders ngspice's matrix differently.

The test library solves in every mix of cells tried. With the rule it characterised from -40 C to 125 C, with every one of its 208 verify points passed and nothing left out, at part limits of 100, 150, 300, 600 and 2000 transistors, the last in a single deck of all 30 cells (`omleak characterise` at be9928a on copies of `tests/cases/kitcells/library.toml` changed only in `part_transistors`). The unit test `KitCellsDeck.TrialSolvesAtMinus40C` solves the trial itself, the extracted `inv_1`, `buf_1`, `nand2_1`, `nor2_1` and `xor2_1` with their twins in one deck at -40 C and 1.75 V.

## The hdll twins

The hdll library (`omleak_hdll__CORNER.lib`) is a second configuration, `config/library_hdll.toml`, with the specification's classes and bounds of `spec/leakage_hdll.toml`. It is characterised, verified and published in a build folder of its own:

    build/cmake/omleak --config config/library_hdll.toml --bounds spec/leakage_hdll.toml --out build/hdll characterise

It runs in the same seven model sections as the hd library, in parts of its own, so each part loads its own copy of the models (cut to the hdll sizes) and a section's parse costs a second load. Its twelve corners repeat the list of `signoff/omleak_hdll.limits.toml`, which the unit test `CornersSpecList.HdllLibraryMatchesSpecification` holds.

| cell | netlist | sizes (W/L µm) | class |
|---|---|---|---|
| `sky130_fd_sc_hdll__inv_1`, `buf_1`, `nand2_1` | the kit's CDL, converted, and the view extracted from the kit's GDS | the kit's | single-stage, multi-stage, single-stage |
| `omleak_hdll_nand4_1` | `cells/omleak_hdll_nand4_1.spice` | nfet 0.74/0.15, pfet 0.75/0.18 | single-stage |
| `omleak_hdll_nand4_4` | `cells/omleak_hdll_nand4_4.spice` | nfet 2.96/0.15, pfet 3.0/0.18 | single-stage |
| `omleak_hdll_aoi221_1` | `cells/omleak_hdll_aoi221_1.spice` | nfet 0.55/0.15, pfet 1.26/0.18 | single-stage |
| `omleak_hdll_maj3_1` | `cells/omleak_hdll_maj3_1.spice` | nfet 0.55/0.15, pfet 0.84/0.18, output 0.52 and 0.79 | multi-stage |
| `omleak_hdll_xnor2_1` | `cells/omleak_hdll_xnor2_1.spice` | nfet 0.55/0.15, pfet 0.84/0.18 | multi-stage |
| `omleak_hdll_mux2t_1` | `cells/omleak_hdll_mux2t_1.spice` | select 0.42 and 0.55, gates 0.55 and 0.84 | pass-gate |

The own twins have the circuits of the hd cells with sizes of their own, and every pfet is a `pfet_01v8_hvt` at L 0.18 µm as in the kit's hdll cells. Their areas are estimates (one 0.46 µm track wider than the hd twin, by the 2.72 µm row, as the kit's hdll cells are against their hd ones) until their layouts exist.

### The kit's CDL

The kit ships the hdll cells as CDL only, which ngspice cannot read: its devices are `M` lines of `pfet_01v8_hvt` and `nfet_01v8`, without the `sky130_fd_pr__` prefix, with parameters that only layout-versus-schematic tools read. When the configuration is loaded, omleak converts the subckt of every kit cell of the configuration from `cdl` under `[kit]` into the SPICE file that `converted` names (`build/hdll/kit/sky130_fd_sc_hdll.spice`), and that file serves as the kit's netlists from there on, for extraction, the model copy, characterisation and verify alike. Verify's own reader of the configuration converts the same cells again, so verify run alone needs no earlier command. The file is written at run time, never committed, and rewritten only when its text changes.

| CDL | converted |
|---|---|
| `MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 ...` | `XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=1` |
| `w`, `l`, `m`, `nf` | kept as written |
| `sa`, `sb`, `sd`, `topography`, `area`, `perim` | dropped |
| `mult=1` | dropped; any other value stops the run |
| continuation lines (`+`) | joined |

A device class other than the kit's 1.8 V transistors (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_hvt`, `pfet_01v8_lvt`), an element other than a transistor, a size that is no number above 0, a parameter neither kept nor known, a subckt that the CDL lacks or that has no `.ENDS`, and a subckt defined twice each stop the command with the CDL's file and line (`KitCdl.*` in the unit tests). The fault `hdll_pfet_length` of `signoff/omleak_hdll.toml` makes the conversion write every hdll pfet at L 0.15 µm. netgen then finds property errors on the extracted hdll layouts, and omleak extract stops at `sky130_fd_sc_hdll__inv_1` (section "Layouts from a GDS library").

### Headers, samples and the mapping cells

The kit ships hdll Liberty, gzipped, for `tt_025C_1v80`, `ss_n40C_1v44` and `ff_100C_1v95`. Their headers give the units and conditions of those corners, and the other nine corners take their units from the `tt_025C_1v80` header. Only units and conditions are taken from them.

The hdll ff corners both lie at 1.95 V. With three sample voltages the middle one would fall on 1.95 V at the ff section's coldest sample temperature, which is `ff_n40C_1v95` itself, and the planner refuses a sample on a listed corner. The hdll plan therefore asks for two voltages, and the voltage step of 0.25 V still gives tt and ss three each (tt 1.45, 1.65 and 1.85 V, from the sample lines written into the libraries).

A corner is written only when it keeps a cell of each function that mapping needs: an inverter, a buffer and a NAND2. The cells are found by their truth tables, so the hdll library's `sky130_fd_sc_hdll__inv_1`, `buf_1` and `nand2_1` play the parts that the hd kit cells play in the hd library. A corner that loses the only cell of one of these functions is left out whole and names that cell.

### Floor, verify and sign-off

`omleak floor --check` on the hdll configuration keeps the hd library's gmin of 1e-18 S (doc/reports/floor_hdll.md, from the floor study stage of the two-core run of `.ci/run` at 158f86e). Its wander below that gmin reaches 0.73 fW, in `omleak_hdll_aoi221_1` `A1&A2&B1&B2&!C1` at -40 C and 1.75 V in fs, above the single-stage class's absolute bound of 0.5 fW, as the hd `omleak_aoi221_1` does (section "States at the floor"). The smallest single-stage state there is 13.96 fW (`sky130_fd_sc_hdll__inv_1` `!A` at -40 C and 1.39 V in ss), so 5% of it lies near the wander. The bounds stay as specified.

In the characterise stage of the two-core run of `.ci/run` at 158f86e, the hdll characterise published all twelve corners, and its verify compared 1104 points with no miss. The worst point was 3.00% (3.49 fW) on `omleak_hdll_aoi221_1` `!A1&!A2&B1&B2&!C1` at `tt_025C_1v80`, and hh and ll, which take tt's surrogate, gave the same. The extracted hdll kit cells differ most from their converted netlists of record in the state that a stack of off transistors carries. `sky130_fd_sc_hdll__nand2_1` `!A&!B` is 0.30 of its record at `tt_025C_1v80` and 5.85 times it at `ss_100C_1v60` (doc/reports/extraction_hdll.md, from the same run). `signoff run signoff/omleak_hdll.toml` simulates the extracted views of the kit cells and the netlists of record of the own twins. Its leakage check fails only on `sky130_fd_sc_hdll__nand2_1` `!A&!B` at `ss_n40C_1v44` and `tt_n40C_1v60`, where both values lie below ngspice's resolution, as on the hd `nand2_1`. These stand on `signoff/pending` as `tool:` rows. `omleak calibrate` compares the three hdll kit cells with the shipped tt and ff tables (doc/reports/calibration_hdll.md) and lists `ss_n40C_1v44` as holding no shipped leakage. `omleak design` maps the datapath onto the hdll library at `tt_025C_1v80` and holds OpenSTA's total against ngspice (`tests/cases/design/designs_hdll.toml`, doc/reports/design_hdll.md).

## Sections that take another section's surrogate

In the combined models, hh and ll load the same transistor parameters as tt and differ only in resistors and capacitors, which the plain netlists do not hold. The extracted views hold Magic's own resistors and capacitors, not the kit's models, and their resistors are shorted. Their corners therefore take tt's surrogate. omleak still runs one direct operating point per state at each such corner in a session of its own section, and compares it with a direct point of tt at the same conditions. The largest difference must stay within the resolution in `config/library.toml` (0.2 fW), or the section's corners are left out. The run of `omleak characterise` in `tests/run.sh` reports 0.0000 fW for hh and for ll.

## Writing and publishing

Each corner is first written to `build/stage/CORNER/NAME__CORNER.lib`, where NAME is `name` under `[library]` in the configuration, or `omleak` without that table, and the library group takes the same name. The units, operating conditions and voltage map are the kit's Liberty header of that corner where the kit ships one (read up to the first `cell` group, from the exact file name). For other corners the units come from the header of the configuration's `header_template` corner (`tt_025C_1v80`), read once per run, and the conditions from the corner. A kit Liberty whose name ends in `.lib.gz`, as the hdll files do, is inflated whole with zlib before its header is read, so that a file that is truncated or garbled past its header still stops the run with its path. Each state gets one `leakage_power` group with the full minterm as `when` (`!A&B`), `related_pg_pin : "VPWR"` and its value in the header's `leakage_power_unit`. `cell_leakage_power` is the mean over all states, the leakage at equal state probability. The area of a kit cell is read from the kit's LEF. The area of an own cell comes from `config/library.toml`, where it is stated as an estimate until its layout exists.

`omleak characterise` then verifies every staged library as `omleak verify` does. A cell with any missed value is added to `build/verify/excluded.tsv` (cell, corner, state, error and the range point where it missed, if it did) and to the report's left-out table, its corner is written again without it and verified again, and only libraries that pass are moved into `build/lib/CORNER/`. A corner is published only when it keeps `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__buf_1` and `sky130_fd_sc_hd__nand2_1`, because ABC cannot map with less, so a corner that loses one of them is left out whole. A later run starts from the same exclusion list, so a miss never comes back as a published value. Delete the list to try the cell again. `characterise` exits with 1 when it publishes no library.

Each verify pass keeps, beside its report, a copy of every library as it read it (`libraries/`) and a table of them with their points and misses (`libraries.tsv`). The first pass reports to `build/verify`, and each later pass to `build/verify/pass-N`. `omleak verify --published` simulates nothing. It holds every file in `build/lib` against the copy that the last pass to read its corner read, byte for byte, requires that pass to have found no miss there, and requires every corner whose last pass found no miss to be published. It fails on a stale corner left in `build/lib`, on a file changed after verify, and on a missing or garbled record.

`tests/run.sh` fails when a cell or corner that characterise left out has no row in `signoff/pending`. Its planted-miss stage builds a copy of omleak with two patches, `tests/faults/planted_miss.patch`, which writes `omleak_nand4_1` 20% high at `tt_100C_1v80`, and `tests/faults/planted_range_miss.patch`, which writes `omleak_maj3_1` 20% high at the tt range points (section "Range points"). It refits the tt section from the main run's result tables, and requires that run to leave `omleak_nand4_1` out of that corner alone and `omleak_maj3_1` out of every tt corner, to publish every other library and cell, to list both cells with their measured errors, and to leave them out again on a second run.

The copy is built as every fault build is (`tests/fault_build.sh`). The build of `tests/run.sh` compiles through ccache, with its cache in `build/ccache` and paths taken relative to the project, and a copy of the project takes its build folder along. A copied `build/cmake` still names the original's sources in its CMake cache, so an incremental build there would compile the unpatched files. The copy is therefore configured afresh in `build/fault`, which lies as deep as `build/cmake`, and ccache serves every object whose source and headers the patch left alone. The script names the sources it compiled again. The planted-miss stage fails unless that is exactly `src/characterise.cpp`, and the left-out cell then shows that the patched code ran.

## Verification

`omleak verify` shares no code with the characterisation except the Liberty header reader. It parses each written file, turns every `when` back into input levels, and solves each state in a deck of its own (`decks/verify.sp`), one session per model section. There every terminal has its own independent source at 0 V or VDD, VDD is set per corner with `alter` on each source at VDD, which keeps the parsed circuit, and the power is the sum of V times the current delivered by each source. The deck saves only the vectors that it prints. With every node and branch kept, the prints of one corner took about 5 s on the tt deck of the nine cells, and a tt verify session took 78 s instead of 54 s on one core, with the same printed values (a one-off timing of the tt verify deck of the run at e58afc4, not part of the tests). It checks its own operating points in the same way as the characterisation.

A written value passes when its error against the defined total is within the larger of the relative and absolute bounds of its cell's class, and when its corner is not a sample point. Verify also checks that `cell_leakage_power` is the mean of the written states. The report marks every compared point as off the grid in VDD, in T or in both, and names a last interval or a point beyond the sampled range. Verify fails on any miss. It also checks the committed sample in `liberty/`, so a library that no longer matches its netlists is caught.

### Range points

A surrogate is written for every corner inside its section's sampled range, not only for the listed ones, so verify also holds it across that range. The range points of a section lie one in each cell of its first-pass sample grid, a third of the way across the cell in 1/T and in VDD. Refinement adds only midpoints between lines, and moves a line that would hit a listed corner by 0.5 C or 10 mV, so no sample or check of the refined grid falls on a range point (`RangePoints.NoRefinedSampleOrCheckLandsOnOne`). A cell centre would not serve, because refinement can make it a sample, and a spline reproduces its samples. On a plan of one sample voltage the points lie on that voltage. The first-pass grid follows from the plan and the corners, so every run of the same configuration holds the same points: 24 in tt and ss and 16 in ff, sf and fs for the hd library, and 16 in tt and ss and 8 in ff, sf and fs for the hdll library.

`omleak characterise` writes the prediction of every state of every written cell at each range point to `build/range/SECTION.tsv`, one file per section that owns a surrogate, and its first verify pass reads these files with the staged libraries (`omleak verify --range`). A file holds the section, the temperatures and voltages of its first-pass grid, and one row per point, cell and state, in tab-separated columns. These lines are from the ss file of the two-core run of `.ci/run` at b85f980.

    section         ss
    temps_c         -40            -27.2625157274  ...  92.6412422421  125
    vdds            1.23           1.42333333333   1.61666666667   1.81
    point           temp_c         vdd             cell                    when  power_w
    ss_range_t7_v0  102.826802349  1.29444444444   sky130_fd_sc_hd__inv_1  A     3.375602716e-12

Verify works the points out again from the grid and refuses the file, naming it and the line, when a point lies elsewhere, a cell of the grid has no point, a state of a written cell is missing or given twice, the grid falls short of the characterised temperatures or of any corner that the section's surrogate serves, or a first-pass line is not a sample line of the libraries. With range files given, every library must come from a section that has one. The points are simulated in the section's verify deck as corners are, and their direct values are stored in the same way (section "Stored direct values"). A point passes when its error is within the bound of the cell's class and it is no sample point.

A state that misses at a range point leaves its cell out of every corner that the section's surrogate serves, hh and ll with tt, because its model does not hold over the section's range. `build/verify/excluded.tsv` lists the cell at each of those corners and names the point in its column `at` (`corner` for a miss at the corner itself), and a later run starts from the same list. A list from an earlier release, without that column, is read as misses at corners. The planted-miss stage writes `omleak_maj3_1` 20% high at the tt range points (`tests/faults/planted_range_miss.patch`), and requires the cell to be left out of every tt corner, each with its range point and error, while its values at the corners are written as fitted.

In the characterise stage of the two-core run of `.ci/run` at b85f980, every range point of both libraries passed. The worst point of each section, as a share of the allowed error:

| library | section | points | values | worst | where |
|---|---|---|---|---|---|
| hd | tt | 24 | 2208 | 0.60 | `omleak_nand4_1` `!A&!B&C&D` at `tt_range_t0_v1`, 3.00% |
| hd | ss | 24 | 2208 | 0.43 | `omleak_nand4_4` `!A&B&C&!D` at `ss_range_t0_v1`, 2.15% |
| hd | ff | 16 | 1472 | 0.36 | `sky130_fd_sc_hd__nand2_1` `!A&!B` at `ff_range_t1_v1`, 0.180 fW (12.5%) |
| hd | sf | 16 | 1472 | 0.29 | `omleak_nand4_1` `!A&!B&C&D` at `sf_range_t1_v0`, 1.43% |
| hd | fs | 16 | 1472 | 0.52 | `omleak_nand4_4` `!A&B&C&!D` at `fs_range_t0_v1`, 2.58% |
| hdll | tt | 16 | 1472 | 0.44 | `omleak_hdll_maj3_1` `!A&B&C` at `tt_range_t1_v0`, 2.19% |
| hdll | ss | 16 | 1472 | 0.44 | `omleak_hdll_aoi221_1` `A1&A2&!B1&B2&C1` at `ss_range_t0_v0`, 2.19% |
| hdll | ff | 8 | 736 | 0.42 | `omleak_hdll_aoi221_1` `A1&A2&B1&B2&!C1` at `ff_range_t0_v0`, 2.12% |
| hdll | sf | 8 | 736 | 0.40 | `omleak_hdll_aoi221_1` `!A1&!A2&B1&B2&!C1` at `sf_range_t4_v0`, 1.99% |
| hdll | fs | 8 | 736 | 0.49 | `omleak_hdll_nand4_4` `!A&B&C&!D` at `fs_range_t0_v0`, 2.44% |

At the listed corners of the same run the worst point was 0.32 of the allowed error on the hd library (`omleak_aoi221_1` `A1&A2&!B1&B2&C1` at `ss_n40C_1v28`, 1.62%) and 0.46 on the hdll library, so the range points are the stricter test of both. The range points add 8832 values to the hd verify and 5152 to the hdll verify, against 2576 and 1104 at the listed corners (`build/verify/points.tsv` and `build/hdll/verify/points.tsv` of that run). In the stage "low corner" of the same run, whose tt samples start at 1.23 V, the 32 tt range points passed with a worst of 0.43 (`omleak_nand4_1` `!A&!B&C&D` at `tt_range_t0_v3`, 2.17%).

### Stored direct values

Verify keeps every direct value that it simulates in `build/direct/`, one file per cell (`CELL.tsv`, with the key, the corner, the state as a minterm such as `!A&B`, and the power in W). The key of a cell at a corner is an FNV-1a hash of what decides its values in the verify deck: the text of the netlist that the deck includes for the cell (the subckt text for a kit cell), a fingerprint of the shipped models (the `.lib` file and every file that it names) and the section's `.lib` entry, gmin, the name of the ngspice program and its settings (section "The kit's compatibility mode"), the text of `decks/verify.sp`, the cell's instances and sources with its states numbered from 1 in the order of their input levels, and the corner's VDD and temperature. A cell whose every value in a section is stored under its current key is left out of that section's deck and takes the stored values. Every other cell is simulated at every corner of the section, and a section with nothing to simulate starts no ngspice. A fault build that changes one netlist therefore simulates that cell alone. With `doubled_length` applied to `cells/omleak_nand4_1.spice`, `omleak -j 3 characterise --section tt` verified 16 states of that cell at the 8 tt corners in an 11 s session and took the other 608 of the 736 values from the store, where the run before it had simulated 92 states in 53 s (one-off runs at fa0f43e, not part of the tests).

A cell's direct value depends slightly on the other cells in its deck. After the patch was taken back, `omleak -j 3 verify` simulated `omleak_nand4_1` alone, and its 128 values at the tt corners differed from those of the first run, in the deck of all nine cells, by a median of 0.005% and at most 0.51 fW (0.81%, `!A&!B&C&!D` at `tt_025C_1v80`). That is below the single-stage wander of 0.68 fW (section "Bounds") and a sixth of that point's allowed error of 3.19 fW (the same one-off runs). A stored value can therefore differ by as much from a run of the cell in another deck.

The written values are not part of the key, and every written value is compared afresh. A stored value is trusted as it stands, because verify never simulates it again while its key holds. The key covers the combined `.lib` file and the files that it names, but not the files that those include in turn, and it covers the program's name but not its version, so you must delete `build/direct/` after an update of the kit's model files or of ngspice. The verify deck loads the model copy cut to its cells' sizes, which holds the shipped cards that those sizes use, so a value stored from one deck stands for the shipped models (section "Model bins"). A garbled or truncated store file stops verify with its file and line.

## Bounds

The classes and bounds are the specification's (`spec/leakage.toml`).

| class | cells | relative bound | absolute bound |
|---|---|---|---|
| single-stage | `inv_1`, `nand2_1`, `omleak_nand4_1`, `omleak_nand4_4`, `omleak_aoi221_1` | 5% | 0.5 fW |
| multi-stage | `buf_1`, `omleak_maj3_1`, `omleak_xnor2_1` | 5% | 1 fW |
| pass-gate | `omleak_mux2t_1` | 5% | 1 fW |

The absolute bound of a class must sit above ngspice's resolution for the cells of the class, and near 5% of the class's smallest state power at the coldest, lowest-voltage corner (`ss_n40C_1v28`). The project's measurements bear on them as follows.

| class | smallest state at `ss_n40C_1v28` | 5% of it | wander of the defined total at 1e-18 S | absolute bound |
|---|---|---|---|---|
| single-stage | 12.87 fW (`inv_1`, `!A`) | 0.64 fW | 0.68 fW (fs, `omleak_aoi221_1`) | 0.5 fW |
| multi-stage | 41.49 fW (`buf_1`, `!A`) | 2.07 fW | 0.29 fW (fs, `omleak_maj3_1`) | 1 fW |
| pass-gate | 64.12 fW (`omleak_mux2t_1`, `A0&A1&!S`) | 3.21 fW | 0.07 fW (fs, `omleak_mux2t_1`) | 1 fW |

The smallest states are direct values of the first verify pass in the characterise stage of `tests/run.sh` (`build/verify/points.tsv` of the two-core run at 0cb686a), and the wander is the floor study's figure per class (doc/reports/floor.md, "Classes at the chosen gmin"), the largest spread of a state's defined total from the chosen gmin down at the coldest, lowest-voltage sample point of each section.

This justification holds for the netlists of record only. The extracted views of the kit cells have far smaller states at `ss_n40C_1v28`. The table gives verify's direct value of each view's smallest state there, and the same state of the netlist of record as its twin predicts it (`build/verify/points.tsv` and `build/report/predictions.tsv` of `omleak -j 7 characterise` at ab28c23).

| cell | class | smallest extracted state at `ss_n40C_1v28` | netlist of record | absolute bound |
|---|---|---|---|---|
| `sky130_fd_sc_hd__inv_1` | single-stage | 0.078 fW (`!A`) | 12.85 fW | 0.5 fW |
| `sky130_fd_sc_hd__nand2_1` | single-stage | 0.092 fW (`!A&!B`) | 12.85 fW | 0.5 fW |
| `sky130_fd_sc_hd__buf_1` | multi-stage | 15.9 fW (`!A`) | 41.74 fW | 1 fW |

For `inv_1` and `nand2_1` the absolute bound there is several times the state itself, so it says only that the written value lies within ngspice's resolution of zero. The bounds stay as specified.

At `ss_n40C_1v28` the relative bound governs every class for the netlists of record, because 5% of each class's smallest state is larger than its absolute bound. The multi-stage and pass-gate bounds of 1 fW sit above the wander of their cells and below 5% of their smallest states, as the plan intends.

The single-stage class contradicts its absolute bound. ngspice's wander in the defined total of `omleak_aoi221_1` (0.68 fW, in a state that draws 1.72 pW through `VPB`) is larger than the class's 0.5 fW. The bound stays as specified. It does not govern any written value of the cell, because 5% of the cell's smallest state at any corner is larger than the wander, but a single-stage state small enough for the absolute bound to govern would be judged below ngspice's resolution. The surrogate study measured ngspice's round-off of a zero-biased bias pin at up to 0.88 fW in the defined total, and at up to 0.66 of the allowed error at one reference point of the ss section (`omleak study` at b85f980, doc/reports/surrogate.md). Verify compares with the defined total, so such round-off takes part of the allowed error.

Worst verify error per class, as a share of the allowed error, from the first verify pass of `omleak -j 6 characterise` at 3795526, with two parts per section (`build/verify/points.tsv`, 2576 points at 28 corners, no miss). That run samples tt up to 150 C, so no written value is extrapolated from the samples in temperature.

| class | worst ratio | where |
|---|---|---|
| single-stage | 0.36 (1.79%) | `omleak_aoi221_1` `A1&!A2&B1&B2&C1` at `tt_100C_1v80` |
| multi-stage | 0.18 (0.91%) | `omleak_maj3_1` `A&B&C` at `ss_n40C_1v28` |
| pass-gate | 0.12 (0.62%) | `omleak_mux2t_1` `!A0&!A1&!S` at `ss_n40C_1v28` |

Before the samples reached the hottest listed temperature, the characterise stage of the two-core run at 0cb686a found a worst ratio of 1.84 (9.18%) for `omleak_aoi221_1` `A1&A2&B1&B2&C1` at `tt_150C_1v80`, which left the cell out of that corner, and 0.99 for `omleak_maj3_1` `A&B&C` there. At 3795526 the first reads 0.02%.

## Drive strengths

`omleak_nand4_4` has the function of `omleak_nand4_1` with every device four times as wide, as one device. The characterisation report compares the two state by state at every written corner (section "Drive strengths"). It is a figure, not a gate. In the characterise stage of `tests/run.sh` (`build/report/characterise.md`), at `tt_025C_1v80` the ratio runs from 0.68 (`A&B&C&D`, where the four off pfets leak) to 12.4 (`!A&B&C&D`), and over all corners from 0.32 to 20.2. The states are therefore not four times those of the small cell. The kit's continuous models give devices of different width different thresholds, so one wide device leaks unlike four narrow ones, and a library team should characterise each drive strength and not scale the 1x cell.

## Calibration against the shipped tables

`omleak calibrate` compares the written states of the kit cells with the kit's shipped `leakage_power` groups at every written corner that the kit ships. States are matched by the truth table of their `when`, so that `!A & B` and `B&!A` are one state, and a state on either side without its partner stops the run. The shipped groups need no `related_pg_pin`, which the hdll tables do not give, and a gzipped shipped file is inflated as the header is. The ratio of omleak's value to the shipped one is reported per state and corner, with the median and the worst per cell and section and the pairs of states that the two rank in the other order. No bound is set, and no shipped value is written to a library or used in a fit. A written corner without a shipped table is listed as such.

A shipped cell with no leakage at all, neither a `leakage_power` group nor a `cell_leakage_power` above 0, gets no ratio. A written corner at which every kit cell is such a cell is listed in the report as having no shipped leakage, and such a cell at a corner where other kit cells have shipped leakage is listed by name. The kit's hdll table of `ss_n40C_1v44` is such a corner. Its hdll `inv_1`, `buf_1` and `nand2_1` hold no `leakage_power` group, and 276 of its 324 cells have a `cell_leakage_power` of 0 (counted with `zcat` and `grep -E '^\s*cell_leakage_power : 0(\.0+)?;'` on the kit's file), while its tt and ff tables hold every state of the three cells. A shipped cell that holds some of its states but not all, or leakage without any group that has a `when`, stops the run with the file and line. So does a shipped file that cannot be read or inflated, a kit cell that a shipped file lacks, and a run in which no written corner has shipped leakage.

The difference is tested with a second simulation of single transistors. Each transistor of the kit cells, as the extracted view that their values were written from gives it, is solved alone, off with VDD across its channel, and once more on with drain and source at the rail away from its body, in every model section at the configured gmin, in the shipped corners' sections at ngspice's default gmin of 1e-12 S, and with each `pfet_01v8_hvt` replaced by `pfet_01v8` of the same size. A switch-level view of that netlist gives each state's off channels and reverse-biased junctions, and their sum is the state's estimate. A state with a stack of off transistors has no estimate. The report states, per group of states, which explanation holds within a factor of 2 and which is ruled out. The same runs serve the hdll kit cells, whose pfets are `pfet_01v8_hvt` at L 0.18 µm and nfets `nfet_01v8` at L 0.15 µm. The unit test `CalibrateRun.ShippedCornerWithoutLeakageIsListed` runs them on a test inverter with those lengths, against a gzipped shipped table at tt and one without leakage at ss.

## The single multiplier

`omleak multiplier` scales every written state at `tt_025C_1v80` to each other written corner by one factor, the ratio of the inverter's `cell_leakage_power` at that corner to its value at `tt_025C_1v80`, as a characteriser that scales one typical number per corner would. It reports the worst error of a scaled state per cell and corner, and the pairs of states that the scaled values rank in the other order, counting only pairs whose two states differ by more than 5% of the larger in both the scaled and the written values. A plot of one cell's states against temperature at one voltage is drawn with gnuplot.

## Design leakage

`omleak design` checks the written libraries the way a design uses them. Each design of `tests/cases/design/designs.toml` is mapped with `synth/map.tcl` onto the written library of each listed corner (the coldest, `ss_n40C_1v28`, the hottest within the characterised range, `tt_110C_1v90`, and `tt_025C_1v80`). OpenSTA reads the library and the mapped netlist, every input is held by `set_case_analysis`, and the leakage column of `report_power` gives the design total and each instance's share. The same netlist is written as a SPICE deck from the netlists that the values were written from (the extracted views of the kit cells, the netlists of record of the own cells), with the inputs on ideal sources and every instance on its own VPWR and VPB sources, and ngspice solves every vector of every corner of a section in one session. The ngspice total is the power of every supply and input source, as in the leakage definition.

OpenSTA weights each `leakage_power` group by the probability that its `when` holds and gives `cell_leakage_power` the weight that remains (read in the leakage function of OpenSTA's power code). How the installed OpenSTA treats a pin held constant was taken from a run, not from the code. The design `one_mux`, a single `omleak_mux2t_1` driven through all eight states, gives an OpenSTA total equal to the written value of the state at every corner in the report, so exactly one `when` holds with weight 1 and `cell_leakage_power` drops out. omleak also evaluates every instance's state from the cells' functions and sums the written values, and the run fails when that sum and OpenSTA's total differ by more than 1e-5 of the sum.

The design total must lie within 5% of the ngspice total (the relative bound of the specification). Per instance, ngspice counts only the instance's own supplies, so the power that a pass-gate cell draws through its inputs shows at the cell that drives them. The report gives the instance whose two values differ most, and the largest distance of any net from the rail of its logic level.

## Test stages and their time

`bash tests/run.sh` runs the stages below in order, stops at the first that fails, and prints the time of each at its end. Each stage proves one thing, and no stage repeats another's simulation to prove the same thing again. A stage that needs a fact that an earlier stage simulated compares files, or takes the direct values that verify stored (section "Stored direct values").

| stage | what it proves | what it simulates |
|---|---|---|
| build | omleak and the unit test runner compile, and `build/ccache` holds every object of omleak for the fault builds | nothing |
| unit tests | every unit case, among them the small library characterised end to end once per `ctest` run, its `--collect`, the second decks and the hand checks | the small library, second decks, single cells |
| listed misses | each listed miss of `signoff/pending` still fails | the second deck of `nand2_1` |
| model bins | the model copy prints the same currents as the shipped models for every transistor size of the library (`omleak bins`) | one transistor of each size, off and on, at two temperatures of each of five sections, with both model files |
| floor study | the configured gmin is the largest that holds over its next two decades | every state at the coldest, lowest-voltage sample of each section, gmin 1e-12 S to 1e-20 S |
| characterise | every published value passed a direct run at its corner, every surrogate passed its range points, and what missed is left out | the extraction, one session per part of a section, then one verify session per section with its range points and one per rewriting pass |
| view ratios report | the extracted views against their netlists of record and their leaking devices | the leaking devices of each state |
| left out | every cell or corner left out stands on `signoff/pending` | nothing |
| published | `build/lib` is byte for byte what the verify passes read and passed (`omleak verify --published`) | nothing |
| verify committed samples | the committed sample in `liberty/` still agrees with direct runs of its netlists | nothing while the netlists, models and deck are those of characterise's verify, else the tt verify deck |
| planted miss | a miss leaves one cell out of one corner, and a miss at a range point leaves one cell out of every corner of the section, and the rest is published, also on a second run, and a fault build compiles only what its patches touch | nothing, from copied result tables and stored direct values |
| added corner | `ss_110C_1v70`, a corner between two ss sample temperatures that the default list lacks, is published with every cell (`tests/added_corner.sh`, with the corner of `tests/cases/added_corner/corner.toml`) | the ss verify session, from copied result tables |
| low corner | with `tt_025C_1v28`, below tt's listed voltages, appended to the default list, every tt corner is published with every cell and nothing is left out (`tests/low_corner.sh`, with the corner of `tests/cases/low_corner/corner.toml`) | the tt section from empty result tables, with its verify session |
| kit cells | fifteen kit cells from their Magic views characterise in shared decks at two tt corners, pass verify, and every cell left out is listed, with the extraction report of their views | their extraction, one session per part, one verify session, and their leaking devices |
| opensta, map | OpenSTA reads every published library without a warning, and Yosys maps a small design onto each | nothing |
| calibrate, multiplier | the calibration and single-multiplier reports can be made from the published libraries | single devices |
| design | OpenSTA's design leakage lies within 5% of ngspice of the same mapped netlists | the mapped designs |
| slurm | the job array of the small library in `tests/cases/slurm/small.toml` publishes the files of a local run of it byte for byte, and a failed task stops the collect job | the small library twice |
| signoff | `signoff run signoff/omleak.toml` whole, with its own checks and the five faults | its own decks with the shipped models, and the fault builds |

The table below gives each stage's time in two runs of `.ci/run`, each alone on two pinned cores (`taskset -c 0,1`) of this machine, on a fresh clone with the Debian packages already installed. The run "before" is that of 7a802d9, with the kit cells written from their extracted views, which took 37.8 minutes. The run "after" is that of fea6899, with the model copy in every deck, four parts of at most 300 deck transistors per section, one thread per ngspice process and the stored direct values of verify, which took 21.8 minutes (1310 s). Work on the other six cores of the machine went on during the "after" run, so a stage can vary by about a fifth between runs. The budget is the time that each stage may take once the hdll twins and the own layouts are in, and it sums to 50 minutes. A change that adds a stage or grows one states its cost against this table.

| stage | before (s) | after (s) | 43e6930 (s) | 158f86e (s) | 284a830 (s) | b85f980 (s) | budget (s) | the budget allows for |
|---|---|---|---|---|---|---|---|---|
| install | 0 | 6 | 3 | 3 | not timed | not timed | 120 | the Debian packages on a fresh machine (every run found them installed) |
| build | 293 | 349 | 177 | 210 | 353 | 361 | 400 | the CDL conversion and the layout scripts |
| unit tests | 256 | 136 | 71 | 90 | 195 | 131 | 200 | their tests, with Magic runs of the layout scripts |
| listed misses | 9 | 12 | 7 | 8 | 9 | 7 | 15 |  |
| model bins |  | 39 | 21 | 46 | 77 | 54 | 60 | about twice the sizes, with the hdll pfets at L 0.18 µm |
| floor study | 127 | 42 | 19 | 31 | 72 | 45 | 120 | about three times the states per section |
| view ratios report | 39 | 4 | 2 | 4 | 7 | 7 | 90 | Magic and netgen on 15 more layouts, and their report |
| characterise | 489 | 143 | 72 | 99 | 439 | 343 | 650 | about four times the deck transistors per section (the hdll twins, and the own cells' extracted views with their netlists of record as twins) |
| left out, published | 0 | 0 | 0 | 0 | 0 | 0 | 5 |  |
| verify committed samples | 32 | 0 | 0 | 0 | 0 | 0 | 20 | a sample whose netlists changed since characterise |
| planted miss | 155 | 37 | 17 | 18 | 34 | 36 | 80 | the copy's fault build and both libraries |
| added corner |  |  |  |  | 89 | 85 | 90 | the ss verify session with the new corner |
| low corner |  |  |  |  |  | 126 | 150 | the tt section from empty result tables |
| kit cells |  |  | 32 | 28 | 70 | 62 | 100 | the kit cells that a user adds (the plan, section "Cells a user adds"), at two tt corners |
| opensta, map | 14 | 19 | 10 | 13 | 20 | 19 | 25 | the hdll libraries |
| calibrate, multiplier | 51 | 11 | 6 | 8 | 13 | 10 | 20 | the hdll kit cells at tt and ff |
| design | 116 | 60 | 29 | 34 | 55 | 53 | 100 | one design at one hdll corner |
| slurm | 116 | 52 | 44 | 45 | 46 | 51 | 70 | the same small library |
| signoff `omleak` | 559 | 400 | 254 | 279 | 445 | 419 | 450 | the `own_layout_short` fault |
| signoff `omleak_hdll` |  |  |  | 97 | 155 | 146 | 235 | 12 corners of 9 cells, where the hd library's logic and arcs checks took 226 s and 270 s on 28 corners, and `hdll_pfet_length` |
| all | 2256 | 1310 | 764 | 1013 | 2079 | 1955 | 3000 |  |

Characterise fell from 489 s to 143 s. With the shipped models each of its 14 sessions spent about 8 s reading the includes of every section of the kit's `.lib` before it built every card for every transistor, and each of its 28 sessions now loads the section's own `.lib` of the copy in well under a second (section "Model bins"). The same cut shows in the floor study, the unit tests, the calibration and the design check, whose decks are small and were dominated by the load. The planted miss and the committed samples simulate nothing now, because their verify takes the direct values that characterise stored. The planted miss's copy still compiles `src/characterise.cpp` again and refits the tt section. The signoff stage fell from 559 s to 400 s, of which its logic and arcs checks, which simulate with the shipped models, took 226 s and 270 s, and its five faults 124 s. The `doubled_length` build simulated only the part of `omleak_nand4_1` again, and its verify simulated that cell alone and took the other eight cells' values from the store (`verify tt: 1 cell simulated (omleak_nand4_1), 8 took stored values`). The `pruned_card_line` fault compiles `src/models/bins.cpp` again and runs `omleak bins`. The model bins stage costs 39 s, almost all of it in the five decks that load the shipped `.lib`.

The column 43e6930 is a third run of `.ci/run`, on a fresh clone of that commit and on the same two pinned cores, which took 12.7 minutes (764 s). It adds the stage "kit cells", 32 s against its budget of 120 s, and the unit test of the kit-cell trial. Most other stages took about half their time in the run at fea6899 although their work hardly changed, so the load of the machine's other six cores differed between the runs, and the column is no measure of a speed-up.

The column 158f86e is a fourth run on a fresh clone and the same two pinned cores, which took 16.9 minutes (1013 s). It adds the hdll library to the stages model bins, floor study, characterise, view ratios report, left out, published, verify committed samples, opensta, map, calibrate and design, and the stage "signoff `omleak_hdll`" with its fault `hdll_pfet_length`, and every ngspice process runs in the kit's compatibility mode (section "The kit's compatibility mode"), so the hd library simulated afresh as well. Against the run at 43e6930 the whole run grew by 249 s, of which the new signoff stage takes 97 s, characterise 27 s, the model bins 25 s, the unit tests 19 s and the floor study 12 s, on a machine whose load differs from run to run. No stage is over its budget, and the run is 1932 s under the budget of 2945 s of that time, which must still hold the own layouts and their extracted views.

The build grew from 293 s to 349 s, with the model copy, the identity stage, the direct-value store and their tests, and it is the largest stage outside signoff. No stage of the run is over its budget. The stages add up to 1310 s, 1635 s under the budget of 2945 s of that time, which must still hold the hdll twins, the own layouts and the kit cells that a user adds.

The column 284a830 is a fifth run on a fresh clone and the same two pinned cores, with nothing else running on the machine but a one-minute characterisation of a copy on the other cores at its start, which took 34.7 minutes (2079 s). It adds the `lines` checks, the range points and the stage "added corner", whose verify simulates every ss cell again at every ss corner and range point, because the new corner leaves each cell's stored values incomplete (section "Stored direct values"). The stages that the change does not touch took 1.3 to 1.7 times as long as at 158f86e (build 353 s against 210 s, model bins 77 s against 46 s, signoff `omleak` 445 s against 279 s), so the machine ran slower than then, and model bins went over its budget of 60 s. Characterise grew from 99 s to 439 s, with the slower machine, the plan's 550 more operating points on the hd library and 257 more on the hdll library, and the range points, which add 8832 values to the hd verify and 5152 to the hdll verify, so that each verify session solves 8 to 24 more points. An earlier run of the same commit on the same cores, while a surrogate study ran on the other six cores, took 1618 s, with characterise at 301 s and the added corner at 59 s. The budget of the new stage, 90 s, comes from calibrate and multiplier (40 s to 25 s), opensta and map (40 s to 30 s) and the committed samples (35 s to 25 s), which no run came near, so the budget sums to 3000 s.

The column b85f980 is a sixth run on a fresh clone and the same two pinned cores, which took 32.6 minutes (1955 s), while a surrogate study ran on the other six cores for its first 21 minutes. It adds the checks along VDD at every sample temperature and the stage "low corner", 126 s against its budget of 150 s. Characterise took 343 s for the hd library's 2211 operating points and the hdll library's 1249, 601 and 285 more than at 284a830. The run ended in a failure of signoff `omleak_hdll`, whose `rebuilt` check found the committed hdll sample 3% off the library just built in seven states of `omleak_hdll_aoi221_1`, because the new checks refined its tt part. The sample was copied again in the next commit, and no other check failed. The budget of the new stage comes from signoff `omleak_hdll` (300 s to 235 s), design (130 s to 100 s), slurm (90 s to 70 s), kit cells (120 s to 100 s), calibrate and multiplier (25 s to 20 s), opensta and map (30 s to 25 s) and the committed samples (25 s to 20 s), none of which took as much as its new budget in any run since 158f86e, so the budget still sums to 3000 s.
