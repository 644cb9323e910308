# A tie pSD edge 3 nm off the grid rounds to the next grid point and disagrees
[[cell]]
name = "zt_a"

[[cell]]
name = "zt_b"
[cell.layers]
pSD = [[-0.07, -0.183, 1.51, 0.18], [-0.07, 1.76, 1.51, 3.6]]

[[cell]]
name = "zt_c"

[expect.values]
"psd.tie_bottom" = -0.18

[[expect.disagreement]]
key = "psd.tie_bottom"
value = -0.18
others = [{ value = -0.185, cells = ["zt_b"] }]

[[expect.off_grid]]
key = "psd.tie_bottom"
cell = "zt_b"
place = "left"
raw = -0.183

[[expect.off_grid]]
key = "psd.tie_bottom"
cell = "zt_b"
place = "right"
raw = -0.183
