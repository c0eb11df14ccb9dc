# Simulator that is not on PATH

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells_spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
header_template = "tt_025C_1v80"
vdd_range_v = [1.28, 1.95]

[simulation]
ngspice = "nokit-ngspice"
gmin = 1e-17
resolution_fw = 0.2

[plan]
temperatures = 12
temp_range_c = [-40.0, 125.0]
voltages = 2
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
name = "sky130_fd_sc_hd__buf_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "X", function = "A" }]

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
kit = true
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A&B)" }]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

[[corner]]
name = "tt_150C_1v80"
process = "tt"
vdd = 1.80
temp = 150
section = "tt"
