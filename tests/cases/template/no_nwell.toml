# No cell draws NWell
[[cell]]
name = "zt_a"
[cell.layers]
NWell = []

[[cell]]
name = "zt_b"
[cell.layers]
NWell = []

[expect]
error = "cannot measure nwell.bottom"
