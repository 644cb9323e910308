* buffer case for the LEF writer
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS
*.PININFO A:I Z:O VBIAS:I VDD:B VSS:B
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
