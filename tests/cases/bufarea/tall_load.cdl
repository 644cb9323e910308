* Frozen zarcol_pfbuf_t3_1 of 54a1ec9 with 2.6 um loads in two fingers of 1.3 um, for tests/test_bufarea.py
*
* The tail switch MN7 is an NMOS driven by en, the inverted ENB, and sits above MN5, because the
* paper's PMOS switch does not fit 1.2 V. In the minimum-supply study a 3.6 um sg13_lv_pmos switch
* with its body at VDD gave a swing of 89.4 mV at typ_1p20V_25C, and even a 14.4 um one with its
* body on its own source fell to 238 mV at slow_1p08V_125C, while this switch drops 47 to 54 mV.
*
* The bias stays the plain rppd mirror of zarcol_pfbias. A replica-load bias holds the swing only by
* moving the tail current as far as the load resistance spreads (5.0 to 12.5 kohm over the corners),
* which took it below the 30 uA ibias limit at the slow corner. The loads are 2.30 um wide, because
* of the widths tried (2.26, 2.30 and 2.32 um) it left the largest least margin to the 300 and 500 mV
* edges of bus2 over 30 samples of the extracted cell at the three corners.

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MN2 q nx tail VSS sg13_lv_nmos m=1 w=2.4u l=130n ng=3
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=2.6u l=1u ng=2
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=2.6u l=1u ng=2
MN7 tail en src VSS sg13_lv_nmos m=1 w=3.6u l=130n ng=4
MN5 src VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=2u l=130n ng=2
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
