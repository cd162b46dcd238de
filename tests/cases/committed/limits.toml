# Corners of the committed-model test kit
kind = "models"
kit = "committed"

[[corner]]
name = "typical"
process = "typical"
vdd = 1.8
temp = 25
