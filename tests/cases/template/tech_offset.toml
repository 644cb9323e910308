# Tech LEF without an OFFSET on Metal3
tech_lef = "tech_no_offset.lef"

[[cell]]
name = "zt_a"

[expect]
error = "LAYER Metal3 has no OFFSET"
