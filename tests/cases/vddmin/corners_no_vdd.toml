# Corners, the second without its supply
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_1p08V_m40C_rbcs"
process = "ss"
temp = -40
res = "bcs"
