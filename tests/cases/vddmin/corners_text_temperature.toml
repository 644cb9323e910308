# Corners with the temperature written as text
[[corner]]
name = "ss_1p08V_125C_rwcs"
process = "ss"
vdd = 1.08
temp = "125"
res = "wcs"
