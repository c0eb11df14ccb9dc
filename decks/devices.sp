* omleak calibrate: single transistors of the kit cells, each off with VDD across its channel
* Every transistor has its own sources, and every corner is solved in turn over one model load.

.lib "@MODELS@" @SECTION@
@NETLISTS@
.param vdd=@VDD@

* Transistors
@INSTANCES@

.control
set numdgt=12
@SAVE@
@CORNERS@
quit
.endc

.end
