* vddmin_t4 PFSCL tristate buffer, topology 4
*
* MN5's gate (node x) is fed from VBIAS through the pass switch MP7 (sg13_lv_pmos, w=1u l=130n,
* body at VDD) and pulled to VSS by MN8 (sg13_lv_nmos, w=500n l=130n), both gated by ENB. There
* is no tail switch. MN1 to MP6 have the sizes of zarcol_pfbuf_t3_1 at 54a1ec9.

.SUBCKT vddmin_t4 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MN5 tail x VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP7 x ENB VBIAS VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MN8 x ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
.ENDS
