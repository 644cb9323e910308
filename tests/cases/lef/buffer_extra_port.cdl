* buffer case with a port that the layout lacks
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS EXTRA
*.PININFO A:I Z:O VBIAS:I VDD:B VSS:B EXTRA:I
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
