# A corner between the ss samples of 92.6 C and 125 C, within the listed ss voltages, appended to
# config/library.toml by tests/added_corner.sh

[[corner]]
name = "ss_110C_1v70"
process = "ss"
vdd = 1.70
temp = 110
section = "ss"
