kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typ_aged"
process = "tt"
vdd = 1.2
temp = 25
params = { bti_duty = 0.5, bti_stress_s = 1e8 }
