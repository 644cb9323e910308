* zarcol_pfbuf_t3_1 PFSCL tristate buffer, topology 3
*
* The tail switch MN7 is an NMOS driven by en, the inverted ENB, because the paper's PMOS switch does
* not fit 1.2 V (the minimum-supply study). It sits below MN5 with its gate at the full supply, so one
* 0.6 um finger drops about 63 mV at the typical corner, and zarcol_pfbias carries the same switch
* under its diode so that the mirror sees it too.
*
* The cell is sized to the ten sites of sg13g2_ebufn_2. MN5 keeps W/L = 4 at a short length, so its
* gate-source voltage, and with it the tail current set by the rppd mirror, spreads over the corners
* about as far as the load resistance does, which holds the swing nearly flat from slow to fast and
* leaves room for the larger mismatch of the smaller devices. The loads are 1.05 um wide, because of
* the widths tried on the extracted two-buffer bus with this bias (1.00 and 1.05 um) it left the
* larger least margin to the window edges over 30 samples at the three corners.

.SUBCKT zarcol_pfbuf_t3_1 A ENB Z VBIAS VDD VSS
*.PININFO A:I ENB:I Z:O VBIAS:I VDD:B VSS:B
MN1 nx A tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MN2 q nx tail VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MP3 nx VSS VDD VDD sg13_lv_pmos m=1 w=1.05u l=450n ng=1
MP4 q VSS VDD VDD sg13_lv_pmos m=1 w=1.05u l=450n ng=1
MN5 tail VBIAS src VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN7 src en VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MP6 Z ENB q VDD sg13_lv_pmos m=1 w=1.24u l=130n ng=1
MP8 en ENB VDD VDD sg13_lv_pmos m=1 w=750n l=130n ng=1
MN8 en ENB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
