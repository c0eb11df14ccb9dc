# Designs of the design leakage check, and the corners it runs at: the coldest,
# the hottest within the characterised range, and the typical corner
corners = ["ss_n40C_1v28", "tt_025C_1v80", "tt_110C_1v90"]

[[design]]
name = "one_mux"
top = "one_mux"
netlist = "tests/cases/design/one_mux.v"
vectors = "tests/cases/design/one_mux.vectors"

[[design]]
name = "map_small"
top = "map_small"
verilog = "tests/cases/map_small.v"
vectors = "tests/cases/design/map_small.vectors"

[[design]]
name = "datapath"
top = "datapath"
verilog = "tests/cases/design/datapath.v"
vectors = "tests/cases/design/datapath.vectors"
