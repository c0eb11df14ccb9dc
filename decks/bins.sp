* omleak bins: one transistor of each size of the library, off and on, every temperature in turn
* The same deck is solved with the shipped models and with the copy cut to these sizes.

.lib "{models}" {lib_entry}

* Transistors, each terminal on its own source
{instances}

.control
* One thread: the BSIM4 models otherwise solve in two OpenMP threads, whatever OMP_NUM_THREADS says
set num_threads=1
set numdgt=12
option gmin={gmin}
{points}
quit
.endc

.end
