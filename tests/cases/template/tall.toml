# Cells 1 nm taller than the site are not row cells
[[cell]]
name = "zt_a"
[cell.layers]
prBoundary = [[0.0, 0.0, 1.44, 3.781]]

[[cell]]
name = "zt_b"
[cell.layers]
prBoundary = [[0.0, 0.0, 1.44, 3.781]]

[expect]
error = "no cell with a prBoundary 3.78 high"
