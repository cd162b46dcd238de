# Test kit: environment values, one through $PDK_ROOT
name = "sg13g2"
library = "sg13g2_stdcell"
limits = "signoff/sg13g2.limits.toml"
length_unit = "metre"
models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
spiceinit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
lef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
extracted = "build/extracted/{cell}.spice"
power = ["VDD"]
ground = ["VSS"]

[environment]
PDK = "ihp-sg13g2"
KIT_HOME = "${PDK_ROOT}/ihp-sg13g2"

[[flavour]]
model = "sg13_lv_nmos"
type = "nmos"

[[flavour]]
model = "sg13_lv_pmos"
type = "pmos"

[process.tt]
section = "mos_tt"
header = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

[[cell]]
name = "sg13g2_nor2_1"
inputs = ["A", "B"]
outputs = ["Y"]
