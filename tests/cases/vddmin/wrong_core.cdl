* wrong_core: topology 3 with MN5 at half the cell's width, which the size check must refuse

.SUBCKT wrong_core A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP7 src ENB tail tail sg13_lv_pmos m=1 w=3.6u l=130n ng=3
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=1.8u l=1u ng=2
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
.ENDS
