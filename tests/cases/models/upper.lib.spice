* Test case: made-up model library whose device file writes its keywords in upper case
.lib tt
.include continuous/global.spice
.include continuous/fets_upper.spice
.endl tt
