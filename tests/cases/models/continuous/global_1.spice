* Test case: made-up global models with a scale of exactly 1
.option scale=1
