# Test kit for the committed-model digest. $JIWEAR_COMMITTED_ROOT is set to the folder of this file.
name = "committed"
library = "committed_test"
limits = "tests/cases/committed/limits.toml"
length_unit = "micrometre"
models = "$JIWEAR_COMMITTED_ROOT/models/corners.lib"
spiceinit = "$JIWEAR_COMMITTED_ROOT/models/spiceinit"
lef = "$JIWEAR_COMMITTED_ROOT/cells/committed_test.lef"
extracted = "tests/cases/committed/cells/{cell}.spice"
power = ["VPWR"]
ground = ["VGND"]

# The spiceinit names its OSDI file through $DEVICE.
[environment]
DEVICE = "device"

[[flavour]]
model = "test_nmos"
type = "nmos"

[[flavour]]
model = "test_pmos"
type = "pmos"

[process.typical]
section = "typical"
header = "$JIWEAR_COMMITTED_ROOT/header.lib"

[[cell]]
name = "test_inv"
inputs = ["A"]
outputs = ["Y"]
