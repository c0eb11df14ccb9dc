* Test case: made-up model library whose device file has a card without lmin
.lib tt
.include continuous/global.spice
.include continuous/fets_no_lmin.spice
.endl tt
