* vddmin_t1 PFSCL tristate buffer, topology 1
*
* The load gates are on ENB, so a disabled buffer turns its loads and MP6 off while MN5 keeps
* its gate on VBIAS. There is no tail switch. MN1 to MP6 have the sizes of zarcol_pfbuf_t3_1 at 54a1ec9.

.SUBCKT vddmin_t1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx ENB VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MP4 q ENB VDD VDD sg13_lv_pmos m=1 w=2.30u l=1u ng=2
MN5 tail VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
.ENDS
