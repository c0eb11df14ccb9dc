# A class with a key that is not read

relative_pct = 5.0
characterised_c = [-40.0, 125.0]

[[class]]
name = "single-stage"
absolute_fw = 0.5
relative_pct = 4.0  # the error names this line
cells = ["sky130_fd_sc_hd__inv_1"]
