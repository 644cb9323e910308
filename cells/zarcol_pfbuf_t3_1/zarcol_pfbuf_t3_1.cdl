* zarcol_pfbuf_t3_1 PFSCL tristate buffer, topology 3
*
* The tail switch MN7 is an NMOS driven by en, the inverted ENB, and sits above MN5, because the
* paper's PMOS switch with its body at VDD does not fit 1.2 V. A schematic probe in ngspice 45 at
* typ_1p20V_25C (tt, res typ), biased by zarcol_pfbias with A low and 50 fF on Z, replaced MN7 by an
* sg13_lv_pmos of the same size (w=3.6u l=130n ng=3, gate ENB at 0 V, body VDD). That switch saw
* 0.60 V source-gate with its source 0.60 V below its body, carried 19.1 uA and put the low level
* of Z only 117 mV below VDD. The NMOS switch in the same run carried 48.5 uA, with the low level
* 359 mV below VDD.

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.26u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.26u l=1u ng=2
MN7 tail en src VSS sg13_lv_nmos m=1 w=3.6u l=130n ng=4
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
