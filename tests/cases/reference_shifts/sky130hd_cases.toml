# Test kit with the sky130hd supplies and flavours and the cells of this folder
name = "sky130hd"
limits = "tests/cases/reference_shifts/sky130hd_cases.limits.toml"
length_unit = "micrometre"
extracted = "tests/cases/reference_shifts/{cell}.spice"
power = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]

[[flavour]]
model = "sky130_fd_pr__nfet_01v8"
type = "nmos"

[[flavour]]
model = "sky130_fd_pr__pfet_01v8_hvt"
type = "pmos"

[[cell]]
name = "case_two_stage"
inputs = ["A", "B"]
outputs = ["Z"]

[[cell]]
name = "case_floating"
inputs = ["A"]
outputs = ["Y"]

[[cell]]
name = "case_fight"
inputs = ["A", "B"]
outputs = ["Y"]
