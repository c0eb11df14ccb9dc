# A cell placed in two classes

relative_pct = 5.0
characterised_c = [-40.0, 125.0]

[[class]]
name = "single-stage"
absolute_fw = 0.5
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]

[[class]]
name = "multi-stage"
absolute_fw = 1.0
cells = [
  "sky130_fd_sc_hd__buf_1",
  "sky130_fd_sc_hd__inv_1",  # the error names this line
]
