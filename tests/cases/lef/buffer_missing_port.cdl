* buffer case without the VBIAS port
.SUBCKT zarcol_case_buf A Z
+ VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
