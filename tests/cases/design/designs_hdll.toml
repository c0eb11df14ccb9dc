# Design of the hdll design leakage check: the datapath at the typical corner
corners = ["tt_025C_1v80"]

[[design]]
name = "datapath"
top = "datapath"
verilog = "tests/cases/design/datapath.v"
vectors = "tests/cases/design/datapath.vectors"
