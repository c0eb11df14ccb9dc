* omleak verify: direct operating point of every written leakage state
* Each state is its own instance with independent sources, and every corner of the
* section is solved in turn over one model load, with alter setting VDD on each source.

.lib "@MODELS@" @SECTION@

* Netlists of record
@NETLISTS@

.param vdd=@VDD@

* States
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
