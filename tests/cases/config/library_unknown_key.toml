# A [library] table with a key it does not know

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells_spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
header_template = "tt_025C_1v80"
vdd_range_v = [1.28, 1.95]

[library]
cells = []  # the error names this line

[simulation]
ngspice = "ngspice"
gmin = 1e-17
resolution_fw = 0.2

[plan]
temperatures = 12
temp_range_c = [-40.0, 125.0]
voltages = 6
vdd_margin = 0.05

[[section]]
name = "tt"
lib = "tt"
build = true

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]

[[cell]]
name = "omleak_nand4_1"
netlist = "cells/omleak_nand4_1.spice"
verilog = "cells/omleak_nand4_1.v"
inputs = ["A", "B", "C", "D"]
outputs = [{ pin = "Y", function = "!(A&B&C&D)" }]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"
