* Test case: made-up device file whose second card gives no lmin
.subckt  toy_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtoy_nfet  d g s b nch_model l = {l} w = {w} nf = {nf}

.model nch_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ vth0 = 0.4919

.model nch_model.2 nmos
+ level = 54 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ vth0 = 0.4702
.ends toy_nfet
