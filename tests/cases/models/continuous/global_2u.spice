* Test case: made-up global file with a scale that differs from global.spice
.option scale=2.0u
