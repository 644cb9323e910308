* buffer case for the LEF writer
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS
*.PININFO A:I Z:O VBIAS:I VDD:B VSS:B
.ENDS
