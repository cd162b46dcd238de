# Test kit: [slew_axis] first_s given as text
name = "sky130hd"
library = "sky130_fd_sc_hd"
limits = "tests/cases/kit/full_duty.limits.toml"
length_unit = "micrometre"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
spiceinit = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
lef = "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
extracted = "build/extracted/{cell}.spice"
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

[slew_axis]
first_s = "14.2 ps"
last_s = 1.5e-09

[[cell]]
name = "sky130_fd_sc_hd__nand3_2"
inputs = ["A", "B", "C"]
outputs = ["Y"]
