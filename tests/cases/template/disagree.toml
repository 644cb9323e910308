# zt_b has a wider tie pSD and NWell, zt_c has no VSS tie contacts
[[cell]]
name = "zt_a"

[[cell]]
name = "zt_b"
[cell.layers]
pSD = [[-0.3, -0.18, 1.74, 0.18], [-0.07, 1.76, 1.51, 3.6]]
NWell = [[-0.3, 1.75, 1.74, 4.17]]

[[cell]]
name = "zt_c"
[cell.layers]
Cont = [[0.38, 0.66, 0.54, 0.82], [0.16, 3.7, 0.32, 3.86], [0.64, 3.7, 0.8, 3.86], [1.12, 3.7, 1.28, 3.86]]

[expect.values]
"psd.side" = 0.07
"nwell.side" = 0.24
"contact.size" = 0.16
"contact.pitch" = 0.48

[[expect.disagreement]]
key = "nwell.side"
value = 0.24
others = [{ value = 0.3, cells = ["zt_b"] }]

[[expect.disagreement]]
key = "psd.side"
value = 0.07
others = [{ value = 0.3, cells = ["zt_b/tie_left", "zt_b/tie_right"] }]

[[expect.unmeasured]]
key = "contact.size"
reason = "no contact under the VSS rail"
cells = ["zt_c/vss"]

[[expect.unmeasured]]
key = "contact.pitch"
reason = "no contact under the VSS rail"
cells = ["zt_c/vss"]

[[expect.unmeasured]]
key = "contact.first_x"
reason = "no contact under the VSS rail"
cells = ["zt_c/vss"]

[[expect.unmeasured]]
key = "contact.vss_y"
reason = "no contact under the VSS rail"
cells = ["zt_c"]
