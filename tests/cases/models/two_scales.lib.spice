* Test case: made-up model library with two different scales
.lib tt
.include continuous/global.spice
.include continuous/global_2u.spice
.include continuous/fets.spice
.endl tt
