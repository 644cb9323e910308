# Limits without any corner
kind = "analog"

[[spec]]
name = "swing_crossed"
figure = "pfbuf_dc.swing_mv"
unit = "mV"
min = 300
max = 500
