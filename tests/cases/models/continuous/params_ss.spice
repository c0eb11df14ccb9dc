* Test case: made-up process parameters of the ss section
.param toy_vth_shift = 0.02
