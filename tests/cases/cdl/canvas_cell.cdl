* devices for the canvas tests, at and just past the row's finger limits

.SUBCKT canvas_cell A Z VBIAS VDD VSS
*.PININFO A:I Z:O VBIAS:I VDD:B VSS:B
MN1 Z A VSS VSS sg13_lv_nmos w=960n l=130n
MN2 Z A VSS VSS sg13_lv_nmos w=965n l=130n
MP1 Z A VDD VDD sg13_lv_pmos w=1.24u l=130n
MP2 Z A VDD VDD sg13_lv_pmos w=1.245u l=130n
MN3 Z VBIAS VSS VSS sg13_lv_nmos w=1.6u l=1u ng=2
.ENDS
