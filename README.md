# omleak

omleak characterises the state-dependent leakage of standard cells and writes it as Liberty. One ngspice session per model section loads the sky130 models once and solves every input state of every cell at every sample point. A surrogate in 1/T and VDD is fitted per state, checked between the samples and refined in the same session, every listed PVT corner is predicted from it, and one Liberty file per corner is written with a `leakage_power` group per state (`when`, `related_pg_pin`, `value`) and `cell_leakage_power`. Every written value is held against a direct ngspice run at a point that the fit never saw before the library is published, and so is every surrogate at a fixed set of range points spread over its section's sampled range.

## Tools you need

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only `SIGNOFF PASS`, its last line, is signed off |
| ngspice | characterisation and verification runs |
| Magic 8.3 (`magic`) | extracting the kit cells from their layouts, in batch |
| netgen (`netgen`) | matching each extraction against its netlist of record |
| Yosys | mapping a small design with every written library, and the designs of the design leakage check |
| OpenSTA (`sta`) | reading every written library, and the design leakage check |
| gnuplot | the plot of the single-multiplier study (Debian package `gnuplot-nox`) |
| Slurm (`sbatch`, `squeue`, `scontrol`) | running the parts of the sections as a job array; `tests/run.sh` starts a one-node cluster from Debian's `slurm-wlm` |
| CMake, Ninja, g++ | the build |
| ccache | the build of `tests/run.sh`, so that the fault build of a patched copy compiles only what its patch touches |
| Eigen, toml++, CLI11, fmt, GoogleTest, zlib | Debian packages `libeigen3-dev libtomlplusplus-dev libcli11-dev libfmt-dev libgtest-dev zlib1g-dev` |

`$PDK_ROOT` must hold `sky130A` and, for the hdll library, `sky130_fd_sc_hdll`. The kit's cells, models, headers and LEF are read from it at run time and are never copied into the repository. The kit's Liberty may be gzipped, as the hdll files are, when `liberty` under `[kit]` ends in `.lib.gz`. omleak then inflates each file whole with zlib, and a truncated or garbled file stops the command with its path.

## Set up

Write the default library (every corner that passes verify, under `build/lib/`):

    cmake -S . -B build/cmake -G Ninja && cmake --build build/cmake && build/cmake/omleak characterise

Pass the tests (unit tests, the model bin check, floor study check, extraction and characterisation with its verify, the extraction report, the pending check of what was left out, a byte comparison of the published libraries with the files that verify passed, verification of the committed samples, a planted miss on a patched copy, a corner added between two ss sample temperatures, a tt corner added below the listed tt voltages, OpenSTA, Yosys mapping, the kit-cell test library with its extraction report, the calibration and multiplier reports, the design leakage check, the Slurm job array of a small library and `signoff run`, each for the hd library and, where it applies, for the hdll library):

    bash tests/run.sh

On two pinned cores (`taskset -c 0,1`) the whole `.ci/run` took 21.8 minutes on a fresh clone of fea6899, with the packages already installed, where it had taken 37.8 minutes at 7a802d9 before every deck loaded the model copy. A later run on the same cores at 43e6930, with the kit-cell stage, took 12.7 minutes, though most of its stages did the same work as at fea6899 in about half the time, so the load of the machine differed. With the hdll library and its sign-off, a run on the same cores at 158f86e took 16.9 minutes. With the `lines` checks, the range points and the added corner, a run on the same cores at 284a830 took 34.7 minutes, on a day when the stages that this left alone took 1.3 to 1.7 times as long as at 158f86e. With the checks along VDD at every sample temperature and the low-corner stage, a run on the same cores at b85f980 took 32.6 minutes, while a surrogate study ran on the other six cores for its first 21 minutes. The section "Test stages and their time" of the method gives each stage's time in these runs, what each stage proves, and the time budget per stage.

`.ci/run` installs the Debian packages and runs the second command. The run ends with `signoff run signoff/omleak.toml` and `signoff run signoff/omleak_hdll.toml`, each whole, whose last lines are their verdicts, and prints `signoff/pending`. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list.

## Commands

| command | does |
|---|---|
| `omleak characterise` | simulates, fits and refines each part of each section, writes `build/stage/` and the predictions at each section's range points to `build/range/`, verifies both, and publishes what passes to `build/lib/CORNER/NAME__CORNER.lib` (section "Library name"), with reports in `build/report/` |
| `omleak characterise --collect` | refits, verifies and publishes from the result tables and extracted views already in `build/`, and refuses a table of other inputs |
| `omleak extract` | extracts every cell that names a `layout` with Magic, matches it with netgen against its netlist of record, and writes its DC view; `characterise` runs it first |
| `omleak view-ratios` | the extracted views against their netlists of record, per state and corner, and against runs of their leaking transistors alone; reads `report/predictions.tsv` under the build folder (`--out`) and writes `doc/reports/extraction.md` |
| `omleak characterise --section tt` | builds one section (and nothing that borrows from another) |
| `omleak verify [LIB...]` | compares every written value with a direct run, or with the stored direct value of a cell whose deck inputs are unchanged; writes `build/verify/` and `build/direct/` and exits 1 on any miss. With `--range build/range/SECTION.tsv` for each section of the libraries, it also holds the surrogates at the range points (section "Range points") |
| `omleak verify --published` | simulates nothing: holds `build/lib/` byte for byte against the files that the verify passes of the last `characterise` read and passed |
| `omleak floor` | the gmin floor study; `--check` fails when its choice differs from `config/library.toml` |
| `omleak bins` | one transistor of each size of the library, off and on, with the kit's models as shipped and with the copy that every deck loads; exits 1 when a printed value differs, and writes `build/report/bins.md` |
| `omleak study` | the surrogate study: every form at several sample budgets against dense reference sweeps; writes `doc/reports/surrogate.md` |
| `omleak bench` | omleak against a direct run of every listed corner and one process per (state, corner); writes `doc/reports/benchmark.md` |
| `omleak calibrate` | the kit cells' written states against the kit's shipped tables, with single-transistor runs that test explanations of the difference, and lists the written corners whose shipped table holds no leakage; writes `doc/reports/calibration.md` |
| `omleak design` | maps the designs of `tests/cases/design/designs.toml` onto the written libraries, and holds OpenSTA's total leakage under each input vector against ngspice of the same netlist; writes `doc/reports/design.md` and exits 1 on a miss |
| `omleak multiplier` | every written corner predicted from `tt_025C_1v80` by one factor per corner, against the written values; writes `doc/reports/multiplier.md` and a plot |

Every command takes `-j N` for the number of ngspice processes at once (default: the number of cores), before or after the command's name. `--config` and `--bounds`, given before the command's name, take another library configuration and specification in place of `config/library.toml` and `spec/leakage.toml`. Each ngspice process runs one thread in its own folder under `build/`, and prints its progress on standard error. A cell that misses at a corner is left out of that corner and listed in `build/verify/excluded.tsv`, which later runs start from. `omleak --version` prints the version and the commit that the program was built from. After each `characterise`, `build/lib/` holds exactly the corners of that run that passed verify, so a run with `--section` leaves only that section's corners there. An interrupt (Ctrl-C, SIGTERM or SIGHUP) kills and reaps every ngspice process of the run and removes the files it was writing, and omleak exits with 128 plus the signal number (130 for Ctrl-C). An ngspice error in the parse or in a pass ends the run with the deck, ngspice's lines and, where one included netlist holds it, the netlist file and line.

Verify stores each direct value that it simulates in `build/direct/` (one file per cell), under a key of the inputs that decide them in the cell's verify deck at that corner: its netlist, the models, gmin, the ngspice program and its settings, the deck template, its instances and the corner's VDD and temperature. A later verify, or a verify pass of `characterise`, simulates only the cells whose inputs changed and takes the stored values of the others, and it prints per section what it did (`verify tt: 1 cell simulated (omleak_nand4_1), 8 took stored values`). The column `direct` of `build/verify/points.tsv` and of the report says per point whether the value was simulated in this run (`run`) or `stored`. Every written value is compared afresh either way. Delete `build/direct/` to simulate every cell again, for example after an update of ngspice or of the kit's model files, which the key does not cover in full (section "Stored direct values" of the method).

## Range points

The listed corners alone do not show that a surrogate holds between them, so the first verify pass of `characterise` also holds every written state at the range points of its section. There is one range point in each cell of the section's first-pass sample grid, a third of the way across the cell in 1/T and in VDD, where no sample or check of the refined grid can lie. The points follow from the plan and the corners alone, so they are the same in every run. A state that misses its bound at a range point leaves its cell out of every corner that the section's surrogate serves (hh and ll take tt's), and `build/verify/excluded.tsv` and the left-out table name the point with its error. A corner that you add anywhere inside the sampled range is therefore predicted by a surrogate that has been held at points spread across that range, and its own verify holds it again. The method (section "Range points") gives the file format and the figures.

## What a library holds

A written library holds leakage only. Besides the header and the `leakage_power` groups that the method describes, each cell has its `area`, `cell_leakage_power`, the power and ground pins `VGND`, `VNB`, `VPB` and `VPWR`, and its signal pins. An input pin carries its `direction` and its related power and ground pins, and an output pin carries its `function` as well. There is no pin capacitance, no timing arc and no internal power, so the library is meant to be read beside the timing views of the same corner, such as the kit's Liberty of that corner for the kit cells. The team's own cells have no timing view in this repository.

## Library name

Each corner's library is named `NAME__CORNER`, both in its file (`build/lib/CORNER/NAME__CORNER.lib`) and in its `library` group. NAME is `omleak` unless the configuration names the library in a table of its own:

    [library]
    name = "omleak_hdll"

A name must start with a letter, hold at most 64 letters, digits and underscores, and neither hold two underscores in a row nor end with one, because it stands in file names and Liberty library names and the double underscore separates it from the corner. An empty or malformed name, or another key in the table, stops the command with the file and line. `characterise`, `calibrate`, `multiplier` and `design` take the name from the configuration that `--config` gives. `verify`, `calibrate` and `multiplier` read every library under `lib/` of the build folder when you name none, so give each configuration a build folder of its own with `--out`.

## The hdll twins

The hdll library, `omleak_hdll__CORNER.lib`, holds the kit's hdll `inv_1`, `buf_1` and `nand2_1` and twins of the team's six cells sized for the hdll row (`cells/omleak_hdll_*.spice` and `.v`). It has a configuration, specification and sign-off file of its own, and you build it in a folder of its own:

    build/cmake/omleak --config config/library_hdll.toml --bounds spec/leakage_hdll.toml --out build/hdll characterise

Every other command takes the same three options, for example `calibrate --report build/report/calibration_hdll.md` or `design --cases tests/cases/design/designs_hdll.toml`. The published files go to `build/hdll/lib/CORNER/`, and `signoff run signoff/omleak_hdll.toml` signs them off. The kit ships the hdll cells as CDL, GDS and gzipped Liberty only. omleak converts each kit cell's CDL subckt into SPICE at run time (`cdl` and `converted` under `[kit]`), extracts the cell from the kit's GDS and matches it against that conversion (section "Extracted views"), and reads the units of the three shipped corners from the gzipped files. The twelve hdll corners are the specification's list in `signoff/omleak_hdll.limits.toml`, at 1.44 V to 1.95 V. The method, section "The hdll twins", gives the conversion's rules and the results.

## Model bins

Every deck of omleak loads a copy of the kit's device models that keeps only the binned model cards whose L and W ranges hold a transistor size of that deck. ngspice builds every card of a device for every transistor, so a copy that keeps a few of the 48 cards of each device loads a deck in a fraction of the time. The copy is written at run time under `build/models/`, one folder per set of sizes, with one `.lib` file per model section, and is never committed. You can delete `build/models/` at any time. A transistor size that no card holds stops the run with the cell, device and size before anything is simulated, and models that omleak cannot cut are loaded as shipped with a note on standard error. The method (section "Model bins") gives the rules, and `omleak bins` shows that the copy prints the same currents as the shipped files.

Every ngspice process runs with the settings of the kit's own ngspice init, `-D ngbehavior=hsa -D ng_nomodcheck`, as signoff's decks do. The HSPICE compatibility decides which card a transistor exactly on a bin edge takes (W 0.55 µm or 1.0 µm, or the hdll pfets' L 0.18 µm), and the kit's cards differ there by up to about 60% in leakage (the method, section "The kit's compatibility mode").

## Extracted views

The kit cells are written from their layouts. Each has a `layout` (the kit's Magic view) and an `extracted` path in `config/library.toml`, and `[extract]` there names Magic, netgen, their set-up files, the Tcl template `decks/extract.tcl` and the folder `build/extract/`. `omleak extract` runs Magic twice per cell and netgen once, and writes the DC view, in which every extracted resistor and every transistor's diffusion resistance is shorted and every capacitor of a value above 0 is kept, to the `extracted` path. A cell whose layout does not match its netlist of record uniquely, or matches it with property errors (a device of another size), gets no extracted view, and the run stops with netgen's lines and the name of its report (`build/extract/CELL/lvs.out`). So does a missing program, a missing layout or a garbled extraction, before anything is published.

A `layout` can also name a GDS library (`.gds`), in which the cell is found by its name. The kit ships its hdll cells with no Magic view, so an hdll kit cell names the kit's whole library, `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, and is matched against the converted CDL (`cdl` and `converted` in `[kit]`). Magic reads the library read-only and takes the cell's ports from `readspice` of the netlist of record before it loads the cell, because ports read straight from the GDS come out incomplete and in another order (the method, section "Layouts from a GDS library"). The extractions, the match and the DC view are then the same as for a Magic view. A layout that is neither `.mag` nor `.gds` is refused when the configuration is loaded, and a GDS that does not hold the cell, or is garbled, stops `omleak extract` before Magic runs. A cell from the GDS takes about twice as long to extract, because Magic reads every cell of the library each time.

The library takes the extracted view's values, and verify and `signoff` simulate the same file. The netlist of record is characterised beside it as `CELL__record`, whose values appear only in `build/report/predictions.tsv` and the extraction report. If one kit cell names a layout, every kit cell must, because the kit's SPICE and an extracted view would both define the cell in one deck. An extracted state can read within ngspice's resolution of zero. Such a value is written as it is fitted, or as zero where the fit lies below zero, and the characterisation report lists it under "States at the floor".

## Parts and result tables

The cost of an operating point grows faster than linearly with the transistors in its deck, so omleak splits each section into parts. A part holds whole cells, in the order of `config/library.toml`, up to `part_transistors` in `[plan]` transistors in its deck (each state of a cell is an instance of it), and a cell larger than that has a part of its own. `characterise` prints the parts as it starts. Each part is a run of its own, named `SECTION-PART` (`tt-1`, `tt-2` and so on), with its folder in `build/runs/`, its own ngspice session and its own simulate, fit and refine loop, and every part of every section shares the `-j` workers. The libraries do not depend on `-j` or on the order in which the parts end.

Each part keeps its result table (`build/runs/SECTION-PART/results.tsv`), marked with a fingerprint of what decides its samples: the models and their section, gmin, ngspice's settings, the plan, the deck template, the part's cells with their netlists, and its planned points, which hold the sampled range. A later `characterise` refits a part from its table, without simulating it, when the fingerprint still holds, and says `reuse tt-1`. A corner that you add within the voltages of its section's listed corners and within the sampled temperatures therefore costs only its own verify. One above or below those voltages moves the section's sample voltages, which follow the listed voltages widened by `vdd_margin`, so the section simulates again and its libraries change. So does a corner beyond the sampled temperatures, a changed netlist or a changed plan, and omleak says so (`simulate tt-1 again`). The characterisation report gives each run's wall time, ngspice CPU time and peak memory (section "Runs").

## Running on a cluster

On a Slurm cluster, omleak hands the parts of its sections to the scheduler:

    build/cmake/omleak characterise --slurm --submit

This writes `build/slurm/` and submits two jobs. `array.sh` is a job array with one task per part of a built section, and each task runs `omleak characterise --run-section SECTION-PART`, so that the part's simulate, fit and refine loop runs with ngspice held open on the node exactly as on a workstation. Each task uses the cores that Slurm gives it (`SLURM_CPUS_PER_TASK`). `collect.sh` waits for the whole array (`afterok`) and runs `omleak characterise --collect`, which refits from the result tables, writes, verifies and publishes to `build/lib/`.

Without `--submit` the scripts are only written, so that you can read them, add site options and run `build/slurm/submit.sh` yourself. Site options go into both scripts as `#SBATCH` lines, from `options` under `[slurm]` in `config/library.toml` or from `--sbatch-option=--partition=short` on the command line, and `cpus_per_task` sets the cores of each task. Writing the scripts removes the result tables of the array's parts, so that a table of an earlier run is never collected. `--collect` refuses a table whose fingerprint differs from the current inputs of its part. When a task fails, the collect job never starts (Slurm holds it with the reason `DependencyNeverSatisfied` until you cancel it), and running `collect.sh` by hand stops with the task number and its log (`build/slurm/logs/run-N.log`) and publishes nothing. `--section` limits the array to some sections, as for a local run.

## Cells

Every library holds three kit cells, extracted from the kit's layouts (section "Extracted views"), and the team's own cells in `cells/`, each with its netlist of record (sky130_fd_pr devices in the kit's port order) and a Verilog model.

| cell | function | states | class |
|---|---|---|---|
| `sky130_fd_sc_hd__inv_1` | `Y = !A` | 2 | single-stage |
| `sky130_fd_sc_hd__buf_1` | `X = A` | 2 | multi-stage |
| `sky130_fd_sc_hd__nand2_1` | `Y = !(A&B)` | 4 | single-stage |
| `omleak_nand4_1` | `Y = !(A&B&C&D)` | 16 | single-stage |
| `omleak_nand4_4` | `Y = !(A&B&C&D)`, four times the width | 16 | single-stage |
| `omleak_aoi221_1` | `Y = !((A1&A2)\|(B1&B2)\|C1)` | 32 | single-stage |
| `omleak_maj3_1` | `X = (A&B)\|(B&C)\|(A&C)`, a mirror stage and an inverter | 8 | multi-stage |
| `omleak_xnor2_1` | `Y = !(A^B)`, a NAND2 and an OAI21 | 4 | multi-stage |
| `omleak_mux2t_1` | `X = (A0&!S)\|(A1&S)`, two transmission gates and a select inverter | 8 | pass-gate |

The hdll library holds the same functions in the hdll row: the kit's `sky130_fd_sc_hdll__inv_1`, `buf_1` and `nand2_1`, and `omleak_hdll_nand4_1`, `omleak_hdll_nand4_4`, `omleak_hdll_aoi221_1`, `omleak_hdll_maj3_1`, `omleak_hdll_xnor2_1` and `omleak_hdll_mux2t_1`, in the classes of `spec/leakage_hdll.toml` (section "The hdll twins").

To add a cell, give it a `[[cell]]` entry in `config/library.toml` with its `name`, `inputs` and `outputs` (each output a `pin` and its `function`). A kit cell sets `kit = true`, and its netlist and area are read from the kit. An own cell names its `netlist` and `verilog` model in `cells/` and states its `area_um2` until its layout exists. The cell must also stand in one class of `spec/leakage.toml`. Otherwise `characterise`, `floor`, `study` and `bench` stop before they simulate anything, with

    omleak: error: leakage bounds: cell NAME belongs to no class

A kit cell with a Magic view also names its `layout` and `extracted` path, as the three kit cells of the library do, and is written from its extracted view. The test library `tests/cases/kitcells/library.toml` shows fifteen such cells, which the stage "kit cells" of `tests/run.sh` characterises at two tt corners. Their DC views drop Magic's capacitors of value 0 and short each transistor's diffusion resistance, without which ngspice cannot solve a node between off transistors at -40 C (the method, section "Kit cells that a user adds").

For the sign-off, add the cell to `[library] cells` in `signoff/omleak.toml`, and an own cell also as a `[[cell]]` there with its netlist and Verilog model. Run the floor study and the surrogate study again when its class is new to the library.

## Corners

A corner is a `[[corner]]` entry in `config/library.toml` with its `name`, `process`, `vdd`, `temp` and the `section` whose models simulate it. Its VDD must lie within `[kit] vdd_range_v` (1.28 V to 1.95 V), or the run stops with the file and line of the corner before anything is simulated. A temperature outside the characterised range of -40 C to 125 C (`temp_range_c` in `[plan]`) is allowed. The corner is then flagged as extrapolated in its library, in the characterisation report and on standard error, and is held to the same bound as any other. It also widens the samples of its section to its temperature, which changes the values of every library of that section and of every section that borrows its surrogate (hh and ll borrow tt).

The corner list of this project's `config/library.toml` must equal the specification's list in `signoff/omleak.limits.toml`, or the unit test `CornersSpecList.LibraryMatchesSpecification` fails. A library configuration of your own, passed with `--config`, has no such tie.

## Layout

| path | contents |
|---|---|
| `src/` | the program: `liberty/`, `netlist/`, `kit/` (the CDL conversion), `corners/`, `models/` (the model copy cut to a deck's sizes), `extract/` (Magic, netgen and the DC view), `viewratios/` (the extracted views against their netlists of record, for the extraction report), `sim/` (decks, sessions, results), `fit/` (plan, forms), `verify/`, `calibrate/` (calibration and the multiplier study), `design/` (the design leakage check), the commands in `characterise.cpp`, `section.cpp`, `study.cpp`, `bench.cpp`, `bins.cpp`, and `main.cpp` |
| `decks/` | SPICE deck templates for characterisation, verification, the single-device runs and the model bin check, and the Magic Tcl template of the extraction |
| `cells/` | netlists of record and Verilog models of the team's cells and of their hdll twins |
| `config/library.toml`, `config/library_hdll.toml` | cells, corners, kit paths, sample plan, gmin, of the hd and the hdll library |
| `spec/leakage.toml`, `spec/leakage_hdll.toml` | classes and bounds of the specification (locked) |
| `signoff/` | `omleak.toml` and `omleak_hdll.toml`, the locked `omleak.limits.toml` and `omleak_hdll.limits.toml`, and `pending` |
| `synth/`, `sta/` | Yosys mapping and OpenSTA scripts (`sta/design_power.tcl` reports a design's leakage per vector) |
| `liberty/` | committed Liberty samples |
| `doc/` | method, design review table and reports |
| `tests/` | unit tests, `run.sh` (the test command), `planted_miss.sh`, `fault_build.sh` (the build of a patched copy), `slurm.sh` (the one-node cluster), `cases/` (inputs the project writes), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |

The method, the leakage definition and the bounds are described in `doc/method.md`. The surrogate study, the benchmark, the calibration, the single-multiplier study and the design leakage check are in `doc/reports/`.
