# A limits corner with a key that the limits do not hold

kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"  # the error names this line
