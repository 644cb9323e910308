* zarcol_pfbuf_t3_1 PFSCL tristate buffer, topology 3
*
* The tail switch MN7 is an NMOS driven by en, the inverted ENB, because the paper's PMOS switch does
* not fit 1.2 V (the minimum-supply study). It sits below MN5 with its gate at the full supply, so one
* 0.6 um finger drops about 63 mV at the typical corner, and zarcol_pfbias carries the same switch
* under its diode so that the mirror sees it too.
*
* The load gates sit on VPBIAS, which the replica loop in zarcol_pfbias moves so that a copy of this
* cell's low side drops 4/13 of VDD. A load can only be weakened by raising its gate above VSS, so
* the loads are 1.24 um wide and 0.35 um long: the loop then needs VPBIAS between 0.07 and 0.38 V over
* the 33 crossed corners (the bias-loop study). Shorter loads need a higher VPBIAS, which leaves them
* nearer saturation, where a small mismatch of current moves the low level far.
*
* The cell is sized to the ten sites of sg13g2_ebufn_2. MN5 keeps W/L = 4 at a short length, and the
* pair keeps one 0.8 um finger each.

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VPBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VPBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MP3 nx VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
MP4 q VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
MN5 tail VBIAS src VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN7 src en VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=1.24u l=130n ng=1
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
