* vddmin_t3_pvdd_x4 PFSCL tristate buffer, topology 3 as in the paper, wide switch
*
* The tail switch MP7 is an sg13_lv_pmos above MN5, gate on ENB and body at VDD, with w=14.4u
* l=130n ng=12, four times the width of the switch probe in zarcol_pfbuf_t3_1. MN1 to MP6 have
* the sizes of zarcol_pfbuf_t3_1 at 54a1ec9.

.SUBCKT vddmin_t3_pvdd_x4 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP7 src ENB tail VDD sg13_lv_pmos m=1 w=14.4u l=130n ng=12
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
.ENDS
