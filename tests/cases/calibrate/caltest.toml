# One test inverter with the device lengths of the hdll row, for the calibration run tests. The
# tests write the shipped libraries, gzipped, to a folder of their own and put it for SHIPPED.

[library]
name = "caltest"

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells_spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "SHIPPED/shipped_{corner}.lib.gz"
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

[[section]]
name = "ss"
lib = "ss"
build = true

[[cell]]
name = "caltest_inv_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
extracted = "tests/cases/calibrate/caltest_inv_1.spice"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

[[corner]]
name = "ss_n40C_1v44"
process = "ss"
vdd = 1.44
temp = -40
section = "ss"
