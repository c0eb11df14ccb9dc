* omleak_mux2t_1 leakage as the sum of the power of every source
* Each terminal has its own source at its rail, and ngspice reports the power of
* each source itself. The test fills in the models and the netlist of record.

.lib "@MODELS@" tt
.include "@CELL@"

* Sources at their rails
vpwr vpwr 0 DC 1.8
vpb vpb 0 DC 1.8
vgnd vgnd 0 DC 0
vnb vnb 0 DC 0
va0 a0 0 DC 0
va1 a1 0 DC 0
vs s 0 DC 0
x1 a0 a1 s vgnd vnb vpb vpwr x omleak_mux2t_1

.control
set numdgt=12
option gmin=1e-18
option temp=25
* state 0: A0=0 A1=0 S=0
alter va0 dc=0
alter va1 dc=0
alter vs dc=0
destroy all
op
echo "@state 0"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 1: A0=0 A1=0 S=1
alter va0 dc=0
alter va1 dc=0
alter vs dc=1.8
destroy all
op
echo "@state 1"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 2: A0=0 A1=1 S=0
alter va0 dc=0
alter va1 dc=1.8
alter vs dc=0
destroy all
op
echo "@state 2"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 3: A0=0 A1=1 S=1
alter va0 dc=0
alter va1 dc=1.8
alter vs dc=1.8
destroy all
op
echo "@state 3"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 4: A0=1 A1=0 S=0
alter va0 dc=1.8
alter va1 dc=0
alter vs dc=0
destroy all
op
echo "@state 4"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 5: A0=1 A1=0 S=1
alter va0 dc=1.8
alter va1 dc=0
alter vs dc=1.8
destroy all
op
echo "@state 5"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 6: A0=1 A1=1 S=0
alter va0 dc=1.8
alter va1 dc=1.8
alter vs dc=0
destroy all
op
echo "@state 6"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
* state 7: A0=1 A1=1 S=1
alter va0 dc=1.8
alter va1 dc=1.8
alter vs dc=1.8
destroy all
op
echo "@state 7"
print v(x) @vpwr[p] @vpb[p] @vgnd[p] @vnb[p] @va0[p] @va1[p] @vs[p]
quit
.endc

.end
