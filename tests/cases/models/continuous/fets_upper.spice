* Test case: the made-up device file with its keywords in upper case
* The nfet's four bins meet at L = 0.5 um and W = 1 um.

.SUBCKT  toy_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtoy_nfet  d g s b nch_model l = {l} w = {w} nf = {nf}

.MODEL nch_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {0.4919+toy_vth_shift}
+ u0 = 0.0302

.MODEL nch_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {0.4702+toy_vth_shift}
+ u0 = 0.0311

.MODEL nch_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 7E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {0.4856+toy_vth_shift}
+ u0 = 0.0305

.MODEL nch_model.4 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 1E-6
+ wmax = 7E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {0.4668+toy_vth_shift}
+ u0 = 0.0314
.ENDS toy_nfet

.SUBCKT  toy_pfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtoy_pfet  d g s b pch_model l = {l} w = {w} nf = {nf}

.MODEL pch_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 3E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {-0.6512-toy_vth_shift}
+ u0 = 0.0089

.MODEL pch_model.2 pmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 4.2E-7
+ wmax = 3E-6 version = 4.5
+ toxe = {toy_tox}
+ vth0 = {-0.6237-toy_vth_shift}
+ u0 = 0.0094
.ENDS toy_pfet
