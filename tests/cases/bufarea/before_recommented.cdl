* Frozen zarcol_pfbuf_t3_1 of 54a1ec9 with other comments and spacing, for tests/test_bufarea.py
*
*

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1  nx A  tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MN7 tail en src VSS sg13_lv_nmos m=1 w=3.6u l=130n ng=4
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
