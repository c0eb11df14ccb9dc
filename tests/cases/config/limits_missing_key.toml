# A limits corner with no voltage

kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]  # the error names this line
name = "tt_100C_1v80"
process = "tt"
temp = 100
