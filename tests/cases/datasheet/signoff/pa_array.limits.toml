# Miniature drawn-array limits for the datasheet tests

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

# The drawn array alone

[[spec]]
name = "array_float_stress"
figure = "stress.vmax_v"
max = 1.6
unit = "V"
about = "Largest device voltage in a floated cell of the extracted array"
