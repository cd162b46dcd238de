# Test kit: sky130hd with the committed nand3_2 fixture as its extracted netlist, for calculator tests
name = "sky130hd"
library = "sky130_fd_sc_hd"
limits = "signoff/sky130hd.limits.toml"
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
