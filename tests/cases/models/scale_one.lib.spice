* Test case: made-up model library whose first scale is exactly 1 and whose second is 1u
.lib tt
.include continuous/global_1.spice
.include continuous/global.spice
.include continuous/fets.spice
.endl tt
