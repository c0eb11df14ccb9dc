* Test case: made-up model library that includes no device file
.lib tt
.include continuous/params_tt.spice
.include continuous/global.spice
.endl tt
