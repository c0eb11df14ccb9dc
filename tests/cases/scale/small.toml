# Two own cells and one tt corner, for the scale generator's tests

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells_spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
header_template = "tt_025C_1v80"
vdd_range_v = [1.28, 1.95]

[simulation]
ngspice = "ngspice"
gmin = 1e-18
resolution_fw = 0.2

[plan]
temperatures = 9
temp_range_c = [-40.0, 125.0]
voltages = 3
voltage_step = 0.25
vdd_margin = 0.05
form = "split"
checks = "lean"
refine_limit = 3

[[section]]
name = "tt"
lib = "tt"
build = true

[[section]]
name = "ss"
lib = "ss"
build = true

[[cell]]
name = "omleak_nand4_1"
netlist = "cells/omleak_nand4_1.spice"
verilog = "cells/omleak_nand4_1.v"
inputs = ["A", "B", "C", "D"]
outputs = [{ pin = "Y", function = "!(A&B&C&D)" }]
area_um2 = 7.5072

[[cell]]
name = "omleak_mux2t_1"
netlist = "cells/omleak_mux2t_1.spice"
verilog = "cells/omleak_mux2t_1.v"
inputs = ["A0", "A1", "S"]
outputs = [{ pin = "X", function = "(A0&!S)|(A1&S)" }]
area_um2 = 7.5072

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.60
temp = -40
section = "ss"
