# Test kit: the calculator test kit with o21ai_1 as a second cell and two aged corners at other DFs and stress times
name = "sky130hd"
library = "sky130_fd_sc_hd"
limits = "tests/cases/kit/aged_corners.limits.toml"
length_unit = "micrometre"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
spiceinit = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
extracted = "tests/fixtures/netlist/{cell}.extracted.spice"
power = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]

[[flavour]]
model = "sky130_fd_pr__nfet_01v8"
type = "nmos"

[[flavour]]
model = "sky130_fd_pr__pfet_01v8_hvt"
type = "pmos"

[process.tt]
section = "tt"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

[[cell]]
name = "sky130_fd_sc_hd__nand3_2"
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[cell]]
name = "sky130_fd_sc_hd__o21ai_1"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
