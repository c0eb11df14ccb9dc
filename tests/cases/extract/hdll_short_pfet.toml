# The kit's hdll inv_1 from the kit's GDS against a netlist of record whose pfet is 0.15 um long,
# which the test writes from the converted CDL

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells_spice = "${OMLEAK_TEST_OUT}/kit/hdll_short_pfet.spice"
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

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
section = "tt"

# The tests set OMLEAK_TEST_OUT to a folder of their own
[extract]
magic = "magic"
netgen = "netgen"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
netgen_setup = "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"
script = "decks/extract.tcl"
folder = "${OMLEAK_TEST_OUT}/extract"

[[cell]]
name = "sky130_fd_sc_hdll__inv_1"
kit = true
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]
layout = "$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"
extracted = "${OMLEAK_TEST_OUT}/extract/sky130_fd_sc_hdll__inv_1.spice"
