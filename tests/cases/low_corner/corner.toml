# A tt corner at the lowest supply that the kit allows, below tt's lowest listed voltage, so that
# tt's sample voltages move; appended to config/library.toml by tests/low_corner.sh

[[corner]]
name = "tt_025C_1v28"
process = "tt"
vdd = 1.28
temp = 25
section = "tt"
