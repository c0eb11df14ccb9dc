* omleak characterisation: {title}

* Models and cells
.lib "{models}" {lib_entry}
{includes}

* Supply
Vsup sup 0 DC 1.8

* One instance per state
{instances}

.control
* One thread: the BSIM4 models otherwise solve in two OpenMP threads, whatever OMP_NUM_THREADS says
set num_threads=1
set noaskquit
set numdgt=12
option gmin={gmin}
{saves}

{points}
.endc

.end
