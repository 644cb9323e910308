# Rails 10 nm above the cell edges
[[cell]]
name = "zt_a"
[cell.layers]
Metal1 = [[0.0, -0.21, 1.44, 0.23], [0.0, 3.57, 1.44, 4.01]]

[[cell]]
name = "zt_b"
[cell.layers]
Metal1 = [[0.0, -0.21, 1.44, 0.23], [0.0, 3.57, 1.44, 4.01]]

[expect]
error = "the rails are not centred on the cell edges"
