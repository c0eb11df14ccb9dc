* omleak design: mapped designs from the netlists of record, inputs on ideal sources
* Every instance has its own VPWR and VPB sources, and every vector of every corner of the
* section is solved in turn over one model load, with alter setting VDD and the input levels.

.lib "@MODELS@" @SECTION@

* Netlists of record
@NETLISTS@

.param vdd=1.8

* Designs
@INSTANCES@

.control
* One thread: the BSIM4 models otherwise solve in two OpenMP threads, whatever OMP_NUM_THREADS says
set num_threads=1
set numdgt=12
@OPS@
quit
.endc

.end
