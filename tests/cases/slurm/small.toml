# Small library of the Slurm test: the kit's inverter, buffer and NAND2 in two sections, with the
# default library's plan and gmin, and in two parts per section: the inverter and the buffer (12 deck
# transistors), then the NAND2 (16)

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
part_transistors = 12

[[section]]
name = "tt"
lib = "tt"
build = true

[[section]]
name = "ss"
lib = "ss"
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
name = "tt_100C_1v80"
process = "tt"
vdd = 1.80
temp = 100
section = "tt"

[[corner]]
name = "tt_n20C_1v45"
process = "tt"
vdd = 1.45
temp = -20
section = "tt"

[[corner]]
name = "ss_n40C_1v28"
process = "ss"
vdd = 1.28
temp = -40
section = "ss"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100
section = "ss"
