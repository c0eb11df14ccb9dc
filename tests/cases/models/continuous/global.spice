* Test case: made-up global file, sizes in um
.option scale=1.0u
.param toy_tox = 4.148E-9
