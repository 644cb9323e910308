* drawn_loads_on_vss: the drawn buffer with MP4's gate back on VSS, which the drawn check must refuse

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VPBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VPBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MP3 nx VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
MN5 tail VBIAS src VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN7 src en VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=1.24u l=130n ng=1
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
