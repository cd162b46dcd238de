# Test limits: two aged corners of one fresh corner, at unequal DFs and stress times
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
params = { bti_duty = 0.5, bti_stress_s = 1e8 }

[[corner]]
name = "tt_df1"
process = "tt"
vdd = 1.8
temp = 25
params = { bti_duty = 1.0, bti_stress_s = 3.15576e8 }
