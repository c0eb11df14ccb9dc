* Test case: made-up process parameters of the tt section
.param toy_vth_shift = 0
