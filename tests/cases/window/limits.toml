kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ff_1p08V_125C_rwcs"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"

[[corner]]
name = "ss_1p32V_125C_rbcs"
process = "ss"
vdd = 1.32
temp = 125
res = "bcs"
