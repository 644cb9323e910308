# Cell LEF cut off inside a macro
lef = "truncated.lef"

[[cell]]
name = "zt_a"

[expect]
error = "MACRO zt_a has no END zt_a"
