* buffer case without the VBIAS port
.SUBCKT zarcol_case_buf A Z
+ VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
.ENDS
