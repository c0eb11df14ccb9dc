# Classes of the kit-cell test library, with the specification's bounds for each class

relative_pct = 5.0
characterised_c = [-40.0, 125.0]

[[class]]
name = "single-stage"
absolute_fw = 0.5
cells = [
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "sky130_fd_sc_hd__nor2_1",
  "sky130_fd_sc_hd__nor3_1",
  "sky130_fd_sc_hd__a21oi_2",
  "sky130_fd_sc_hd__o21ai_1",
  "sky130_fd_sc_hd__a22oi_1",
  "sky130_fd_sc_hd__o22ai_1",
]

[[class]]
name = "multi-stage"
absolute_fw = 1.0
cells = [
  "sky130_fd_sc_hd__buf_1",
  "sky130_fd_sc_hd__xor2_1",
  "sky130_fd_sc_hd__xnor2_1",
  "sky130_fd_sc_hd__maj3_1",
  "sky130_fd_sc_hd__ha_1",
]

[[class]]
name = "pass-gate"
absolute_fw = 1.0
cells = ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__mux2i_1"]
