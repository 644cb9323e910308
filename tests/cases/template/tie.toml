# Two cells with different NWell overhangs leave no most common value
[[cell]]
name = "zt_a"

[[cell]]
name = "zt_b"
[cell.layers]
NWell = [[-0.3, 1.75, 1.74, 4.17]]

[expect]
error = "cannot measure nwell.side: no value is most common"
