* buffer case with a garbled direction
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS
*.PININFO A:I Z:X VBIAS:I VDD:B VSS:B
.ENDS
