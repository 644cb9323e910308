# zt_a is drawn one site wider than its LEF macro
[[cell]]
name = "zt_a"
[cell.layers]
prBoundary = [[0.0, 0.0, 1.92, 3.78]]

[[cell]]
name = "zt_b"

[expect]
error = "zt_a: GDS boundary 1.92 x 3.78 differs from LEF SIZE 1.44 x 3.78"
