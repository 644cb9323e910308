* zarcol_pfbuf_t3_1 at fade944 with rppd loads whose last segments differ, for tests/test_biasloop.py
.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
XRL3_1 VDD rl3_1 VSS rppd w=500n l=5190n b=0 ps=180n
XRL3_2 rl3_1 nx VSS rppd w=500n l=5190n b=0 ps=180n
XRL4_1 VDD rl4_1 VSS rppd w=500n l=5190n b=0 ps=180n
XRL4_2 rl4_1 q VSS rppd w=500n l=5200n b=0 ps=180n
MN5 tail VBIAS src VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN7 src en VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=1.24u l=130n ng=1
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
