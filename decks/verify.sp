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
set numdgt=12
@SAVE@
@CORNERS@
quit
.endc

.end
