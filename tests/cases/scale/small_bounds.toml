# Classes of the two cells of small.toml

relative_pct = 5.0
characterised_c = [-40.0, 125.0]

[[class]]
name = "single-stage"
absolute_fw = 0.5
cells = ["omleak_nand4_1"]

[[class]]
name = "pass-gate"
absolute_fw = 1.0
cells = ["omleak_mux2t_1"]
