# Kit cells that a library team adds first, from their Magic views with the kit's netlists as
# twins, at two tt corners. The test stage "kit cells" characterises them in shared decks.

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
part_transistors = 300

[extract]
magic = "magic"
netgen = "netgen"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
netgen_setup = "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"
script = "decks/extract.tcl"
folder = "build/kitcells/extract"

[[section]]
name = "tt"
lib = "tt"
build = true

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__inv_1.spice"
inputs = ["A"]
outputs = [{ pin = "Y", function = "!A" }]

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__buf_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__buf_1.spice"
inputs = ["A"]
outputs = [{ pin = "X", function = "A" }]

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__nand2_1.spice"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A&B)" }]

[[cell]]
name = "sky130_fd_sc_hd__nor2_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nor2_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__nor2_1.spice"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A|B)" }]

[[cell]]
name = "sky130_fd_sc_hd__nor3_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nor3_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__nor3_1.spice"
inputs = ["A", "B", "C"]
outputs = [{ pin = "Y", function = "!(A|B|C)" }]

[[cell]]
name = "sky130_fd_sc_hd__a21oi_2"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__a21oi_2.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__a21oi_2.spice"
inputs = ["A1", "A2", "B1"]
outputs = [{ pin = "Y", function = "!((A1&A2)|B1)" }]

[[cell]]
name = "sky130_fd_sc_hd__o21ai_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__o21ai_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__o21ai_1.spice"
inputs = ["A1", "A2", "B1"]
outputs = [{ pin = "Y", function = "!((A1|A2)&B1)" }]

[[cell]]
name = "sky130_fd_sc_hd__a22oi_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__a22oi_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__a22oi_1.spice"
inputs = ["A1", "A2", "B1", "B2"]
outputs = [{ pin = "Y", function = "!((A1&A2)|(B1&B2))" }]

[[cell]]
name = "sky130_fd_sc_hd__o22ai_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__o22ai_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__o22ai_1.spice"
inputs = ["A1", "A2", "B1", "B2"]
outputs = [{ pin = "Y", function = "!((A1|A2)&(B1|B2))" }]

[[cell]]
name = "sky130_fd_sc_hd__xor2_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__xor2_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__xor2_1.spice"
inputs = ["A", "B"]
outputs = [{ pin = "X", function = "A^B" }]

[[cell]]
name = "sky130_fd_sc_hd__xnor2_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__xnor2_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__xnor2_1.spice"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A^B)" }]

[[cell]]
name = "sky130_fd_sc_hd__mux2_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__mux2_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__mux2_1.spice"
inputs = ["A0", "A1", "S"]
outputs = [{ pin = "X", function = "(A0&!S)|(A1&S)" }]

[[cell]]
name = "sky130_fd_sc_hd__mux2i_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__mux2i_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__mux2i_1.spice"
inputs = ["A0", "A1", "S"]
outputs = [{ pin = "Y", function = "!((A0&!S)|(A1&S))" }]

[[cell]]
name = "sky130_fd_sc_hd__maj3_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__maj3_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__maj3_1.spice"
inputs = ["A", "B", "C"]
outputs = [{ pin = "X", function = "(A&B)|(B&C)|(A&C)" }]

[[cell]]
name = "sky130_fd_sc_hd__ha_1"
kit = true
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__ha_1.mag"
extracted = "build/kitcells/extract/sky130_fd_sc_hd__ha_1.spice"
inputs = ["A", "B"]
outputs = [{ pin = "COUT", function = "A&B" }, { pin = "SUM", function = "A^B" }]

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
