# Corners with a supply above the top of the study's sweep
[[corner]]
name = "ff_1p65V_m40C_rbcs"
process = "ff"
vdd = 1.65
temp = -40
res = "bcs"
