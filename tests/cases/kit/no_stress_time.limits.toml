# Test limits: aged corner without a stress time
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "tt_aged"
process = "tt"
vdd = 1.8
temp = 25
params = { bti_duty = 0.5 }
