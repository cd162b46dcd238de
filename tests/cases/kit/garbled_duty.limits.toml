# Test limits: duty written as a string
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
params = { bti_duty = "half", bti_stress_s = 1e8 }
