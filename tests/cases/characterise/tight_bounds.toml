# Bounds of 1% for the small library
# The checks of small.toml stay within 0.2%, and the extrapolated tt_150C_1v80 misses by about 2.2% on
# sky130_fd_sc_hd__buf_1, so that a --collect run with these bounds drops a cell in its verify pass.

# A held-out point passes when |Liberty - direct ngspice| is within the
# larger of relative_pct of the direct value and its class's absolute_fw.
relative_pct = 1.0

# Characterised temperature range; predictions outside it are extrapolated
characterised_c = [-40.0, 125.0]

[[class]]
name = "single-stage"
absolute_fw = 0.5
cells = [
  "sky130_fd_sc_hd__inv_1",
  "sky130_fd_sc_hd__nand2_1",
  "omleak_nand4_1",
  "omleak_nand4_4",
  "omleak_aoi221_1",
]

[[class]]
name = "multi-stage"
absolute_fw = 1.0
cells = ["sky130_fd_sc_hd__buf_1", "omleak_maj3_1", "omleak_xnor2_1"]

[[class]]
name = "pass-gate"
absolute_fw = 1.0
cells = ["omleak_mux2t_1"]
