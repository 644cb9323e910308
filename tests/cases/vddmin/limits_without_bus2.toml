# Limits with the swing row only
kind = "cells"

[[spec]]
name = "swing"
figure = "pfbuf_dc.swing_mv"
unit = "mV"
min = 300
max = 500
