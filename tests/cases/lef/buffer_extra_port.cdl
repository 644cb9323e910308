* buffer case with a port that the layout lacks
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS EXTRA
*.PININFO A:I Z:O VBIAS:I VDD:B VSS:B EXTRA:I
.ENDS
