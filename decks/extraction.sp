* omleak view-ratios: leakage devices of each state, alone, from the netlist of record and the extracted view
* Every group has its own sources, and every corner is solved in turn over one model load.

.lib "@MODELS@" @SECTION@
@NETLISTS@
.param vdd=@VDD@

* Device groups
@INSTANCES@

.control
* One thread: the BSIM4 models otherwise solve in two OpenMP threads, whatever OMP_NUM_THREADS says
set num_threads=1
set numdgt=12
@SAVE@
@CORNERS@
quit
.endc

.end
