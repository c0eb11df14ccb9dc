# Library of the CDL conversion test: two cells of a CDL case, converted under $OMLEAK_TEST_OUT

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cdl = "tests/cases/kit/cdl_cells.cdl"
converted = "$OMLEAK_TEST_OUT/kit/cells.spice"
liberty = "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
lef = "$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"
header_template = "tt_025C_1v80"
vdd_range_v = [1.44, 1.95]

[simulation]
ngspice = "ngspice"
gmin = 1e-18
resolution_fw = 0.2

[plan]
temperatures = 9
temp_range_c = [-40.0, 125.0]
voltages = 3
vdd_margin = 0.05

[[section]]
name = "tt"
lib = "tt"
build = true

[[cell]]
name = "cdl_inv"
kit = true
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]

[[cell]]
name = "cdl_nand2"
kit = true
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A&B)" }]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"
