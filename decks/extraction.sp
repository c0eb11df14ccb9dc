* omleak extraction: leakage devices of each state, alone, from the netlist of record and the extracted view
* Every group has its own sources, and every corner is solved in turn over one model load.

.lib "@MODELS@" @SECTION@
@NETLISTS@
.param vdd=@VDD@

* Device groups
@INSTANCES@

.control
set numdgt=12
@SAVE@
@CORNERS@
quit
.endc

.end
