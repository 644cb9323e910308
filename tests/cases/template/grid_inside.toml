# A tie pSD edge 2 nm off the grid rounds onto the shared value
[[cell]]
name = "zt_a"

[[cell]]
name = "zt_b"
[cell.layers]
pSD = [[-0.07, -0.182, 1.51, 0.18], [-0.07, 1.76, 1.51, 3.6]]

[[cell]]
name = "zt_c"

[expect.values]
"psd.tie_bottom" = -0.18

[[expect.off_grid]]
key = "psd.tie_bottom"
cell = "zt_b"
place = "left"
raw = -0.182

[[expect.off_grid]]
key = "psd.tie_bottom"
cell = "zt_b"
place = "right"
raw = -0.182
