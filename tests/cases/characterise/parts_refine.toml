# Two parts that refine differently, with the default library's plan and gmin: the kit's inverter,
# buffer and NAND2 (28 deck transistors), then omleak_aoi221_1 (320), which alone adds a sample line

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
part_transistors = 28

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
name = "sky130_fd_sc_hd__buf_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "X", function = "A" }]

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
kit = true
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A&B)" }]

[[cell]]
name = "omleak_aoi221_1"
netlist = "cells/omleak_aoi221_1.spice"
verilog = "cells/omleak_aoi221_1.v"
inputs = ["A1", "A2", "B1", "B2", "C1"]
outputs = [{ pin = "Y", function = "!((A1&A2)|(B1&B2)|C1)" }]
area_um2 = 8.7584

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

[[corner]]
name = "tt_100C_1v80"
process = "tt"
vdd = 1.80
temp = 100
section = "tt"
