* zarcol_pfbuf_t3_1 at fade944 cut off after MN2, for tests/test_biasloop.py
.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=1.05u l=450n ng=1
