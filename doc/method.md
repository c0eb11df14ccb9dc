# Method

omleak writes the DC leakage of every input state of a cell as one Liberty `leakage_power` group. It never runs one simulation per state and corner. Instead it loads a model section once, solves every state of every cell at a set of sample points in that one session, fits a surrogate per state, and predicts every listed corner from it. `omleak verify` then checks each written value against a direct ngspice run at the corner itself, which no sample ever equals.

## Leakage definition

The leakage power of a state is the DC power that all sources deliver into the cell. Inputs sit at 0 V or VDD, outputs are open, and the value comes from an ngspice operating point (`op`). Every terminal of the instance (`VPWR`, `VPB`, `VGND`, `VNB` and each input) is fed through its own zero-volt source, from the supply node `sup` or from ground, so the power of a state is

    P = V(sup) * (sum of the currents of the state's sources fed from sup)

Sources fed from ground add nothing to the sum, but their currents are still read and must be finite. Input drivers are counted because a transmission-gate cell draws part of its leakage through them. The fit works on this sum, because a single terminal can carry a current that is noise around zero.

The device models are the kit's combined models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`) as shipped, one `.lib` entry per model section. Kit cells are read from the kit's SPICE netlists at run time. Own cells are plain sky130_fd_pr netlists in `cells/`, in the kit's port order.

## Operating point checks

Each sample point of a characterisation deck sets the temperature and VDD, runs `destroy all` and `op`, and echoes its point number and `$curplot` before it prints the vectors. A run fails when any point

- has no point marker, or markers out of order,
- has a plot other than a fresh `op` plot, or ngspice reports an error, a failed DC solution or a fallback to a transient operating point,
- misses a vector, repeats one, or prints one that is not a finite number,
- has `v(sup)` away from the point's VDD or a temperature other than the point's,
- has an output outside 10% of VDD of the rail that the Liberty function gives for the state.

A failed run stops the characterisation with the log's name and line. No default is ever substituted and no neighbouring value is borrowed. ngspice runs with its standard output line-buffered (`stdbuf -oL`), because its error notes go to standard error and could otherwise land inside a printed vector.

## gmin

ngspice's `gmin` is a shunt conductance that it adds across junctions. At its default of 1e-12 S it swamps cold leakage. The floor study (`omleak floor`) solves every state at the coldest, lowest-voltage sample point of each built section with gmin stepped by decades from 1e-12 S to 1e-24 S, and takes the largest gmin at which no state's power moves by more than 0.1 fW over the next two decades.

| figure | value | run |
|---|---|---|
| chosen gmin | 1e-17 S | `omleak floor`, doc/reports/floor.md |
| point of the study (tt) | -40 C, 1.25 V | the same run |
| largest move over the next two decades at 1e-17 S | 0.0813 fW | the same run |
| wander below 1e-17 S (largest spread of any state) | 0.0813 fW | the same run |
| largest move at 1e-16 S | 0.8289 fW | the same run |

The same gmin serves characterisation, verification and `signoff` (`[spice] options` in `signoff/omleak.toml`). CI runs `omleak floor --check`, which fails when the study's choice differs from `config/library.toml`. Run the study again when you add a section or a cell class.

## Sample plan

Each model section that owns a surrogate is sampled on a grid of 12 temperatures spaced evenly in 1/T from -40 C to 125 C and 6 voltages spaced evenly over the section's listed voltages widened by 0.05 V. For tt this is 1.25 V to 2.00 V in steps of 0.15 V. The planner fails when any sample point equals a listed corner, so every listed corner is held out.

In the same session the deck also solves the midpoints between neighbouring samples: along T at each sample voltage (the mean in 1/T), along VDD at each sample temperature, and at the centre of each grid cell. The characterisation report (`build/report/characterise.md`) gives each state's worst midpoint miss, as a percentage, in fW and as a ratio to its class bound. A cell with a state whose worst midpoint miss exceeds its bound is left out of every corner that the surrogate serves. Midpoints that miss by more than half the bound do not yet become samples. Refinement is listed on `signoff/pending`.

## Surrogate

The surrogate of a state is a tensor-product cubic spline of ln P in x = 1/T (T in kelvin) and VDD. Each axis uses not-a-knot end conditions, and the spline passes through every sample. Beyond the sampled range it continues along the tangent at the end knot, so that ln P extrapolates linearly in 1/T and VDD.

A prediction outside -40 C to 125 C, or outside the sampled voltages, is flagged as extrapolated. The flag is written as a comment on the library and on every cell, in the characterisation report and on standard error. An extrapolated corner is held to the same bound as any other.

## Sections that take another section's surrogate

In the combined models, hh and ll load the same transistor parameters as tt and differ only in resistors and capacitors, which the plain netlists do not hold. Their corners therefore take tt's surrogate. omleak still runs one direct operating point per state at each such corner in a session of its own section, and compares it with a direct point of tt at the same conditions. The largest difference must stay within the resolution in `config/library.toml` (0.2 fW), or the section's corners are left out. The run of `omleak characterise` in `tests/run.sh` reports 0.0000 fW for hh and for ll.

## Writing

Each corner is written to `build/lib/CORNER/omleak__CORNER.lib` through a temporary name. The units, operating conditions and voltage map are the kit's Liberty header of that corner where the kit ships one (read up to the first `cell` group, from the exact file name). For other corners the units come from the kit's `tt_025C_1v80` header, and the conditions from the corner. Each state gets one `leakage_power` group with the full minterm as `when` (`!A&B`), `related_pg_pin : "VPWR"` and its value in the header's `leakage_power_unit`. `cell_leakage_power` is the mean over all states, the leakage at equal state probability. The area of a kit cell is read from the kit's LEF. The area of an own cell comes from `config/library.toml`, where it is stated as an estimate until its layout exists.

A corner is written only when it keeps `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__buf_1` and `sky130_fd_sc_hd__nand2_1`, because ABC cannot map with less. A corner that loses one of them is left out whole. Every library is formatted before the first file is written, so an error leaves no half-written library.

## Verification

`omleak verify` shares no code with the characterisation except the Liberty header reader. It parses each written file, turns every `when` back into input levels, and solves each state in a deck of its own (`decks/verify.sp`), one session per model section. There every terminal has its own independent source at 0 V or VDD, VDD is set per corner with `alterparam` and `reset`, and the power is the sum of V times the current delivered by each source. It checks its own operating points in the same way as the characterisation.

A written value passes when its error is within the larger of the relative and absolute bounds of its cell's class, and when its corner is not a sample point. Verify also checks that `cell_leakage_power` is the mean of the written states. The report marks every compared point as off the grid in VDD, in T or in both, and names a last interval or a point beyond the sampled range. Verify fails on any miss. It also checks the committed sample in `liberty/`, so a library that no longer matches its netlists is caught.

## Bounds

The classes and bounds are the specification's (`spec/leakage.toml`).

| class | cells built | relative bound | absolute bound |
|---|---|---|---|
| single-stage | `inv_1`, `nand2_1`, `omleak_nand4_1` | 5% | 0.5 fW |
| multi-stage | `buf_1` | 5% | 1 fW |
| pass-gate | none yet | 5% | 1 fW |

The absolute bounds must sit above ngspice's wander and near 5% of the smallest state power at the coldest, lowest-voltage corner. The measurements of this project support the single-stage bound:

| figure | value | run |
|---|---|---|
| ngspice's wander at gmin 1e-17 S | 0.0813 fW | `omleak floor`, doc/reports/floor.md |
| smallest single-stage state at the coldest built corner (`tt_n20C_1v45`) | 16.8 fW (`nand2_1`, `!A&!B`) | `omleak verify` in `tests/run.sh`, `build/verify/points.tsv` |
| 5% of it | 0.84 fW | the same run |
| smallest multi-stage state at `tt_n20C_1v45` | 158 fW (`buf_1`) | the same run |

At `tt_n20C_1v45` the relative bound governs both built classes, because 5% of their smallest state is larger than the absolute bound. The multi-stage class holds only the buffer so far, and the pass-gate class has no cell yet, so their absolute bounds are not yet justified by measurements of their own cells. That justification is listed on `signoff/pending`.
