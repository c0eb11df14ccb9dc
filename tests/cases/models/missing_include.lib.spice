* Test case: made-up model library that includes a file that does not exist
.lib tt
.include continuous/global.spice
.include continuous/absent.spice
.endl tt
