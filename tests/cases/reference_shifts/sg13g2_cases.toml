# Test kit with the SG13G2 supplies, flavours and SI lengths
name = "sg13g2"
limits = "tests/cases/reference_shifts/sg13g2_cases.limits.toml"
length_unit = "metre"
extracted = "tests/cases/reference_shifts/{cell}.spice"
power = ["VDD"]
ground = ["VSS"]

[[flavour]]
model = "sg13_lv_nmos"
type = "nmos"

[[flavour]]
model = "sg13_lv_pmos"
type = "pmos"

[[cell]]
name = "case_sg13g2_nor2"
inputs = ["A", "B"]
outputs = ["Y"]
