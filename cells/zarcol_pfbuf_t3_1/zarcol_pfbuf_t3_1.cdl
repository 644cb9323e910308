* zarcol_pfbuf_t3_1 PFSCL tristate buffer, topology 3

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.2u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.2u l=1u ng=2
MN7 tail en src VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=2u l=1u ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
