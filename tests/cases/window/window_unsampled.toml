include = "tests/cases/window/limits.toml"

[[spec]]
name = "swing_edges"
figure = "pfbuf_dc.swing_mv"
min = 300
max = 500
corners = ["ff_1p08V_125C_rwcs", "ss_1p32V_125C_rbcs"]
reason = "case"

[[spec]]
name = "bus2_low_edges"
figure = "bus2.low_drop_mv"
min = 300
max = 500
corners = ["ss_1p32V_125C_rbcs", "ff_1p08V_125C_rwcs"]
reason = "case"
