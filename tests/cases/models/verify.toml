# Test case: the kit inverter simulated from tests/cases/models/inv_1.spice at one tt corner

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

[[section]]
name = "tt"
lib = "tt"
build = true

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
extracted = "tests/cases/models/inv_1.spice"
