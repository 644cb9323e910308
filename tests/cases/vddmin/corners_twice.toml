# Corners with one name twice
[[corner]]
name = "ss_1p08V_m40C_rbcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"

[[corner]]
name = "ss_1p08V_m40C_rbcs"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
