* Test case: made-up model library with two sections in the kit's layout

* Typical corner (tt)
.lib tt
.param corner_factor=1
.include continuous/params_tt.spice
.include continuous/global.spice
.include continuous/fets.spice
.endl tt

* Slow corner (ss)
.lib ss
.param corner_factor=1
.include continuous/params_ss.spice
.include continuous/global.spice
.include continuous/fets.spice
.endl ss
